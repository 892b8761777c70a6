"""Chopper on-resistance rule: the smallest legal switch, its arithmetic and its curves"""

import importlib.util

import pytest

from benchdeck import ROOT, deck, run
from surebridge.primitives import ParameterError, chopper

SMALLEST = (3.67, 7.335)
ROW = "chopper_ron_range"
CHOPPERS = ["sb_chopper_wn3p67_wp7p335_l0p35", "sb_chopper_wn4_wp8_l0p35", "sb_chopper_wn13p085_wp13p085_l0p35"]


def study():
    spec = importlib.util.spec_from_file_location("chopper_rsq", ROOT / "benches" / "study" / "chopper_rsq.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_smallest_legal_switch_builds():
    cell = chopper.chopper(*SMALLEST)
    ron, at = chopper.peak_ron(3670, 7335, 350)
    print(f"{cell.name}: {ron:.1f} ohm on the curves near {at:.3f} V, limit {chopper.RON_LIMIT:.1f}", flush=True)
    assert cell.name == "sb_chopper_wn3p67_wp7p335_l0p35"
    assert ron <= chopper.RON_LIMIT


@pytest.mark.parametrize("wn, wp", [(3.665, 7.335), (3.67, 7.33)], ids=["wn", "wp"])
def test_switch_5_nm_narrower_is_refused(wn, wp):
    with pytest.raises(ParameterError) as caught:
        chopper.chopper(wn, wp)
    print(f"wn = {wn}, wp = {wp}: {caught.value}", flush=True)
    assert ROW in str(caught.value)
    assert f"(rule {chopper.RON_ROW})" in str(caught.value)


def test_least_widths_name_the_smallest_switch():
    params = {"wn_nm": 3670, "wp_nm": 7335, "l_nm": 350}
    print("least wn at wp 7.335 um:", chopper.least("wn", params), "least wp at wn 3.67 um:",
          chopper.least("wp", params), flush=True)
    assert chopper.least("wn", params) == 3670
    assert chopper.least("wp", params) == 7335


def test_narrow_nfet_and_long_switch_are_refused():
    for params, message in (({"wn": 1.995, "wp": 13.085}, "wn = 1.995 um is below 2 um"),
                            ({"wn": 3.67, "wp": 7.335, "l": 0.355}, "l = 0.355 um is above 0.35 um")):
        with pytest.raises(ParameterError) as caught:
            chopper.chopper(**params)
        print(f"{params}: {caught.value}", flush=True)
        assert message in str(caught.value) and ROW in str(caught.value)


def test_rule_at_one_point_against_hand():
    # at 0.78 V, point 29 of the grid, the curves read 226 kOhm a square
    # (nfet) and 286.8 kOhm a square (pfet); 3.67 / 0.35 = 10.486 and
    # 7.335 / 0.35 = 20.957 squares conduct 0.046397 + 0.073072 = 0.119469 mS,
    # so 8370.4 ohm
    assert (chopper.RSQ_N[29], chopper.RSQ_P[29]) == (226, 286.8)
    ron = chopper.ron_at(3670, 7335, 350, 29)
    print(f"on the curves: {ron:.2f} ohm, hand figure 8370.4 ohm", flush=True)
    assert ron == pytest.approx(8370.4, abs=0.1)

    # half way to 0.76 V both curves take the geometric mean: sqrt(141.8 x 226)
    # = 179.02 and sqrt(408.6 x 286.8) = 342.33 kOhm, so 8347.7 ohm
    half = chopper.ron_at(3670, 7335, 350, 28.5)
    print(f"at 0.77 V: {half:.2f} ohm, hand figure 8347.7 ohm", flush=True)
    assert half == pytest.approx(8347.7, abs=0.1)


def test_curves_are_current(tmp_path):
    # the study deck on the schematic at ss, 1.62 V, -40 C gives the committed
    # curves, which are read on the extracted cells: the extraction of CI adds
    # no resistance. These models have typical passives, and read up to 0.15 %
    # below the curves' high and low passives; above 10 MOhm a square the
    # reading is junction leakage as much as channel
    run(deck("study/chopper_rsq.sp"), CHOPPERS, tmp_path, corner="ss", vdd=1.62, temp=-40)
    module = study()
    curves = module.device_curves(tmp_path / "chopper_rsq.txt")
    for device, committed in (("n", chopper.RSQ_N), ("p", chopper.RSQ_P)):
        floor = chopper.RSQ_WN_FLOOR / 1000 if device == "n" else 0
        fresh = module.worst(curves, device, floor)
        print(f"{device}: {sum(value is None for value in committed)} points off, worst at 0.78 V "
              f"{fresh[29]:.4g} kOhm against {committed[29]}", flush=True)
        assert len(fresh) == len(committed)
        for value, kept in zip(fresh, committed):
            if kept is None:
                assert value == float("inf")
            elif kept < 1e4:
                assert kept * (1 - 2e-3) <= value <= kept * (1 + 6e-4)


def test_rule_is_no_lower_than_the_bench(tmp_path):
    # the curves are each device's worst over its widths, so the rule reads
    # the smallest cell's peak no lower than the range bench does
    figures = run(deck("chopper_range.sp"), CHOPPERS, tmp_path, corner="ss", vdd=1.62, temp=-40)
    bench = figures["ron_range_wn3p67_ohm"][0]
    rule = chopper.peak_ron(3670, 7335, 350)[0]
    print(f"bench {bench:.1f} ohm, rule {rule:.1f} ohm ({(rule / bench - 1) * 100:+.2f} %)", flush=True)
    assert bench <= rule
