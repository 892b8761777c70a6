"""Sizing code of the OTA against hand calculations"""

import cmath
import dataclasses
import math

import pytest

from surebridge import models
from surebridge.sizing import mismatch, ota


def test_unity_gain_frequency_of_one_pole_is_gm_over_cc():
    # a Miller pole alone: A0 p1 = gm1 / (2 pi Cc); 20 uS into 1 pF is 3.183 MHz
    gm1, cc, gain = 20e-6, 1e-12, 1e5
    p1 = gm1 / (2 * math.pi * cc) / gain
    unity, phase = ota.crossing(gain, p1, math.inf, math.inf, math.inf)
    print(f"unity {unity:.6g} Hz, hand {gm1 / (2 * math.pi * cc):.6g} Hz, phase margin {phase:.3f} deg", flush=True)
    assert unity == pytest.approx(3.183e6, rel=1e-3)
    assert phase == pytest.approx(90, abs=0.01)


def test_phase_margin_of_two_poles():
    # GBW 1 MHz and a second pole at 2 MHz: f^2 (1 + f^2 / p2^2) = GBW^2 gives
    # f = 0.910 MHz, and the margin is 90 - atan(0.910 / 2) = 65.5 deg
    unity, phase = ota.crossing(1e5, 10.0, 2e6, math.inf, math.inf)
    hand = math.sqrt(4e12 * (math.sqrt(2) - 1) / 2)
    print(f"unity {unity:.6g} Hz (hand {hand:.6g}), phase margin {phase:.3f} deg", flush=True)
    assert unity == pytest.approx(hand, rel=1e-3)
    assert phase == pytest.approx(90 - math.degrees(math.atan(hand / 2e6)), abs=0.05)
    assert phase == pytest.approx(65.5, abs=0.1)


def test_gain_that_never_falls_to_one_fails():
    with pytest.raises(ota.SizingError, match="stays above 1"):
        ota.crossing(1e12, 1e6, math.inf, math.inf, math.inf)


def test_second_pole_is_gm2_over_the_load():
    # 100 uS into 5 pF with a first-stage capacitance of 1 fF: 3.18 MHz
    pole = ota.second_pole(100e-6, 1e-12, 1e-15, 5e-12)
    print(f"second pole {pole:.6g} Hz, hand {100e-6 / (2 * math.pi * 5e-12):.6g} Hz", flush=True)
    assert pole == pytest.approx(100e-6 / (2 * math.pi * 5e-12), rel=2e-3)
    # a first-stage capacitance equal to cc puts 1 pF in series with it: gm2 / (2 pi (CL + cc / 2) * 2)
    assert ota.second_pole(100e-6, 1e-12, 1e-12, 5e-12) == \
        pytest.approx(100e-6 * 1e-12 / (2 * math.pi * 11e-24), rel=1e-9)


def test_slew_is_current_over_capacitance():
    # 1 mA into 6 pF barely feels the 100 kOhm: 166.7 V/us
    assert ota.rising_slew(1e-3, 6e-12) == pytest.approx(1e-3 / 6e-12, rel=0.01)
    # 8 uA against 100 kOhm to 0.9 V, which draws -4 uA at 0.5 V and +4 uA at
    # 1.3 V: 0.5 to 1.3 V takes 6 pF x 100 kOhm x ln(12 / 4), so 1.214 V/us
    hand = 0.8 / (6e-12 * 100e3 * math.log(12 / 4))
    assert hand / 1e6 == pytest.approx(1.214, abs=0.001)
    print(f"slew {ota.rising_slew(8e-6, 6e-12) / 1e6:.4f} V/us, hand {hand / 1e6:.4f} V/us", flush=True)
    assert ota.rising_slew(8e-6, 6e-12) == pytest.approx(hand, rel=1e-9)
    # just under the current that holds 1.3 V over 100 kOhm the output never gets there, just over it does
    assert ota.rising_slew(3.99e-6, 6e-12) == 0.0
    assert ota.rising_slew(4.01e-6, 6e-12) > 0


def test_first_stage_slew_is_both_tails_over_cc():
    point = ota.design()
    rows, detail = ota.predict(point, models.TT)
    cc = ota.mim_capacitance(point, models.TT)
    assert detail["slew_first"] == pytest.approx((point.tail_n + point.tail_p) / cc / 1e6, rel=1e-9)
    assert rows["slew"] == pytest.approx(min(detail["slew_first"], detail["slew_second"]), rel=1e-9)


def test_gbw_of_a_design_is_below_half_of_gm1_over_cc():
    # the mirror pole lies below the crossing, and above it only the output
    # side's half of gm1 reaches the output, less by the tail's body effect
    # and the folding sources' share, so the crossing lies between a quarter
    # and a half of gm1 / (2 pi Cc)
    point = ota.design()
    rows, detail = ota.predict(point, models.TT)
    hand = detail["gm1_us"] * 1e-6 / (2 * math.pi * detail["cc_pf"] * 1e-12) / 1e6
    print(f"gbw {rows['gbw']:.4g} MHz, gm1 / (2 pi Cc) {hand:.4g} MHz", flush=True)
    assert detail["mirror_pole_mhz"] < rows["gbw"]
    assert hand / 4 < rows["gbw"] < hand / 2


def device(gm, gds=1e-12, cgg=0.0, cgs=0.0, cdd=0.0, cdg=0.0):
    return ota.Op(current=1e-6, gm=gm, gds=gds, cgg=cgg, vdsat=0.1, vgs=0.5, gm_id=20, cgs=cgs, cdd=cdd, cdg=cdg)


def ideal_loop(cc=1e-12, rz=1.0, cl=1e-15, gm2=1e-2):
    """A follower loop with every inner node free of capacitance, a mirror
    as fast as its cascodes and no body effect: 20 uS a side into cc."""
    caps = {node: 0.0 for node in ota.NODES}
    caps["out"] = cl
    return ota.Loop(pair=device(20e-6), pair_body=0.0, top_cas=device(1e-3), bot_cas=device(1e-3), top_body=0.0,
                    bot_body=0.0, sink=device(1e-3), source_g=1e-12, cs=device(gm2), load=device(1e-6, gds=1e-12),
                    cc=cc, rz=rz, caps=caps)


def test_loop_model_of_one_pole_is_gm1_over_cc():
    # both halves of 20 uS a side reach the first stage's output through an
    # ideal mirror, so in the middle band |T| = 20 uS / (2 pi f Cc) A2 / (1 + A2):
    # 31.80 at 100 kHz with 1 pF and a second stage of 10 mS into the bench's
    # 100 kOhm (A2 = 1000), and the phase is 90 deg behind
    loop = ota.loop_gain(ideal_loop(), 1e5)
    hand = 20e-6 / (2 * math.pi * 1e5 * 1e-12) * 1000 / 1001
    print(f"|T| {abs(loop):.5g}, hand {hand:.5g}, phase {math.degrees(cmath.phase(loop)):.3f} deg", flush=True)
    assert abs(loop) == pytest.approx(hand, rel=2e-3)
    assert math.degrees(cmath.phase(loop)) == pytest.approx(-90, abs=0.5)


def test_loop_model_phase_margin_of_a_second_pole():
    # 20 uS into 1 pF gives 3.183 MHz; gm2 = 2 mS into 100 pF puts the
    # second pole at 3.183 MHz too, so f^2 (1 + f^2 / p2^2) = GBW^2 gives a
    # crossing at 0.786 GBW and a margin of 90 - atan(0.786) = 51.8 deg;
    # A2 = 200 takes 0.5 % off |T| there
    values = ideal_loop(cl=100e-12, gm2=2e-3)
    ratio = math.sqrt((math.sqrt(5) - 1) / 2)
    gbw = 20e-6 / (2 * math.pi * 1e-12)
    found = ota.loop_gain(values, ratio * gbw)
    margin = 180 + math.degrees(cmath.phase(found))
    print(f"|T| at {ratio * gbw / 1e6:.4f} MHz {abs(found):.4f}, margin {margin:.2f} deg", flush=True)
    assert abs(found) == pytest.approx(200 / 201, abs=0.005)
    assert margin == pytest.approx(90 - math.degrees(math.atan(ratio)), abs=0.5)


# the follower's loop on the extracted block, from the ac bench of make
# ota-plots at 5bcceac (benches/ota/ac.sp)
BENCH_LOOP = {"tt": (1.8054, 80.6), "ss_cold": (3.085, 88.5), "ff_hot": (1.4165, 66.6)}


MODEL_MISS = pytest.mark.xfail(strict=True, reason="listed miss: at tt the model's phase margin lies 7.1 deg "
                                                  "under the bench's and its crossing 19 % over it")


@pytest.mark.parametrize("corner", [pytest.param(models.TT, marks=MODEL_MISS), models.SS_COLD, models.FF_HOT],
                         ids=lambda corner: corner.name)
def test_loop_model_agrees_with_the_bench(corner):
    # within 20 % of the crossing and 5 deg of the margin
    _, unity, margin = ota.follower_loop(ota.design(), corner)
    gbw, phase = BENCH_LOOP[corner.name]
    print(f"{corner.name}: model {unity / 1e6:.3f} MHz {margin:.1f} deg, bench {gbw:.3f} MHz {phase:.1f} deg",
          flush=True)
    assert unity / 1e6 == pytest.approx(gbw, rel=0.2)
    assert margin == pytest.approx(phase, abs=5)


def test_pair_offset_share_follows_pelgrom():
    # sigma(dVT) = A_VT / sqrt(W L) over the pair's whole gate area, 5 x 2 um x 8 fingers
    point = ota.design()
    rows, detail = ota.predict(point, models.TT)
    a_vt = mismatch.coefficients(ota.NFET, 5.0, 2.0).a_vt
    hand = a_vt / math.sqrt(5.0 * 2.0 * 8) * 1e6
    print(f"n pair share {detail['shares_uv']['n_pair']:.2f} uV, Pelgrom {hand:.2f} uV "
          f"(A_VT {a_vt * 1e3:.3f} mV um)", flush=True)
    assert detail["shares_uv"]["n_pair"] == pytest.approx(hand, rel=1e-6)
    # the sum of squares of the shares, times three, is the offset row
    total = math.sqrt(sum(share ** 2 for share in detail["shares_uv"].values()))
    assert rows["offset"] == pytest.approx(3 * total, rel=1e-9)


@pytest.mark.parametrize("values, expected", [
    ([("tt", 85.0, 5.0), ("ss_cold", 78.0, -2.0)], "ss_cold"),
    ([("ss_cold", 78.0, -2.0), ("tt", 85.0, 5.0)], "ss_cold"),
    ([("tt", 1.2, 0.2), ("ff_hot", 1.1, 0.1)], "ff_hot"),
    ([("ff_hot", 1.1, 0.1), ("tt", 1.2, 0.2)], "ff_hot"),
])
def test_worst_corner_is_the_least_margin(values, expected):
    assert ota.worst(values)[0] == expected


@pytest.mark.parametrize("value, low, high, expected", [
    (81.0, 80, None, 1.0), (79.9, 80, None, -0.1), (-3100, -3000, 3000, -100), (3100, -3000, 3000, -100),
    (14.0, None, 15, 1.0), (15.1, None, 15, -0.1),
])
def test_margin_is_signed_distance_to_the_nearer_limit(value, low, high, expected):
    assert ota.margin(value, low, high) == pytest.approx(expected)


def test_design_that_breaks_a_row_is_reported():
    # one MIM unit for the Miller capacitor leaves too little phase margin
    point = dataclasses.replace(ota.design(), cc_units=(1,))
    lines, misses = ota.report(point)
    print("\n".join(lines[:12]), flush=True)
    assert "phase_margin" in misses
    row = next(line for line in lines if line.startswith("phase_margin"))
    assert "MISSED" in row


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        ota.limits(tmp_path / "nothing.toml")


def test_committed_design_point_is_the_generated_one():
    assert ota.DESIGN_FILE.read_text() == ota.render(ota.design())


def test_every_part_of_the_design_is_a_listed_cell():
    import tomllib
    listed = {entry["name"] for entry in tomllib.loads((ota.ROOT / "cells.toml").read_text())["cell"]}
    for name, generator, params in ota.cells_of(ota.design()):
        assert name in listed, name


def test_budget_sums_to_the_supply_row():
    # 2 x 1.5 uA folding, 1 uA p tail, 8 uA output and five 0.25 uA bias legs
    point = ota.design()
    branches = ota.budget(point)
    print(branches, flush=True)
    assert sum(branches.values()) == pytest.approx(13.25e-6, rel=1e-9)
    assert ota.predict(point, models.TT)[0]["supply_current"] == pytest.approx(13.25, rel=1e-9)


def test_output_stage_need_by_hand():
    # 0.5 V over 100 kOhm is 5 uA; 5 pF and 5 units of 7.65 um squared at
    # 2 fF/um2 (0.585 pF) slewed at 0.5 V/us draw 2.79 uA more
    need = ota.output_need(ota.design(), models.TT)
    hand = 5e-6 + (5e-12 + 5 * 2e-15 * 7.65 ** 2) * 0.5e6
    assert need == pytest.approx(hand, rel=1e-9)
    assert need == pytest.approx(7.79e-6, abs=0.01e-6)


STUDY = {"n_pair": -1.0046, "p_pair": -0.000115, "sources": 0.1252, "sinks": 0.5883, "top_cas_a": 0.0689,
         "bot_cas_a": 0.0089, "cs": 0.00033, "load": 0.000041}


def test_simulated_share_of_the_n_pair_is_its_pelgrom_sigma():
    # a sensitivity of 1.0046 on one side of the n pair scales its pair sigma, A_VT / sqrt(W L)
    point = ota.design()
    shares = ota.simulated_shares(point, STUDY)
    hand = mismatch.coefficients(ota.NFET, 5.0, 2.0).a_vt / math.sqrt(5.0 * 2.0 * 8) * 1.0046
    print({name: f"{share * 1e6:.1f} uV" for name, share in shares.items()}, flush=True)
    assert shares["n_pair"] == pytest.approx(hand, rel=1e-9)
    # a single part has no second side: the second stage's share is its own sigma times the sensitivity
    cs = point.part("cs")
    alone = mismatch.device_sigma(ota.NFET, 2.5, 0.5, 16).vt * 0.00033
    assert cs.params["nf"] == 16 and shares["cs"] == pytest.approx(alone, rel=1e-9)
    # the sign of a sensitivity does not matter
    assert ota.simulated_shares(point, {**STUDY, "n_pair": 1.0046})["n_pair"] == pytest.approx(shares["n_pair"])


def test_study_without_a_part_fails():
    study = {name: value for name, value in STUDY.items() if name != "sinks"}
    with pytest.raises(ota.SizingError, match="no sensitivity for sinks"):
        ota.simulated_shares(ota.design(), study)


def study_log(tmp_path, lines):
    path = tmp_path / "run.log"
    path.write_text("Note: Simulation executed from .control section\n" + "\n".join(lines) + "\n")
    return path


def test_study_log_reads_in_volts_per_volt(tmp_path):
    lines = [f"dvos_{name}_uv_per_mv = {value * 1e3:.6e}" for name, value in STUDY.items()]
    found = ota.read_sensitivities(study_log(tmp_path, lines))
    assert found == pytest.approx(STUDY, rel=1e-6)


@pytest.mark.parametrize("change, words", [
    (lambda lines: lines[:-1], "no sensitivity for load"),
    (lambda lines: lines[:-1] + ["dvos_load_uv_per_mv = nan"], "not finite"),
    (lambda lines: lines[:-1] + ["dvos_load_uv_per_mv = 4.1e-2x"], "not a number"),
])
def test_study_log_refuses_a_gap(tmp_path, change, words):
    lines = [f"dvos_{name}_uv_per_mv = {value * 1e3:.6e}" for name, value in STUDY.items()]
    with pytest.raises(ota.SizingError, match=words):
        ota.read_sensitivities(study_log(tmp_path, change(lines)))


def test_missing_study_log_fails(tmp_path):
    with pytest.raises(ota.SizingError, match="no such file"):
        ota.read_sensitivities(tmp_path / "run.log")
    assert ota.main(["--shares", str(tmp_path / "run.log")]) == 2
