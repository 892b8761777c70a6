"""Pair and mirror benches against planted errors"""

import re

import pytest

from benchdeck import deck, run

PAIRS = ["sb_pair_nfet_w1_l0p5_nf4_d2", "sb_pair_nfet_w5_l1_nf12_d2",
         "sb_pair_nfet_w1_l0p5_nf4_d2_x2", "sb_pair_pfetlvt_w2_l0p5_nf4_d2",
         "sb_pair_pfetlvt_w5_l1_nf12_d2", "sb_pair_pfetlvt_w5_l1_nf16_d2_x2"]
MIRRORS = ["sb_mirror_nfet_w1_l1_nf2_r4_d2", "sb_mirror_nfet_w5_l2_nf12_r1_d2",
           "sb_mirror_pfetlvt_w2_l1_nf4_r1_1_d2", "sb_mirror_pfetlvt_w5_l2_nf12_r1_d2"]


def test_pair_bench_reads_a_planted_offset(tmp_path):
    # a 100 uV source in series with G1 of the large nfet pair lowers its
    # gate, so the drains are equal at G1 - G2 = +100 uV
    text = deck("pair.sp")
    text = text.replace("Xn2 dan2 dbn2 gn1 gn2", "Vplant gn1 gn1x 100u\nXn2 dan2 dbn2 gn1x gn2")
    figures = run(text, PAIRS, tmp_path)
    print("vos_uv:", figures["vos_uv"])
    assert len(figures["vos_uv"]) == 6
    assert figures["vos_uv"][1] == pytest.approx(100, abs=1)
    for value in figures["vos_uv"][:1] + figures["vos_uv"][2:]:
        assert abs(value) < 1


def test_pair_bench_prints_every_pair(tmp_path):
    figures = run(deck("pair.sp"), PAIRS, tmp_path)
    print("vos_uv:", figures["vos_uv"])
    assert len(figures["vos_uv"]) == len(PAIRS)
    assert len(re.findall(r"^X\S+ .* sb_pair_", deck("pair.sp"), re.M)) == len(PAIRS)


def test_mirror_bench_reads_a_planted_ratio(tmp_path):
    # 0.1 uA drawn beside the 10 uA output through the same sense source is
    # a ratio error of +1 %
    text = deck("mirror.sp").replace("Vo2 h2 dout2 0", "Vo2 h2 dout2 0\nIplant dout2 vss 0.1u")
    figures = run(text, MIRRORS, tmp_path)
    print("ratio_err_pct:", figures["ratio_err_pct"])
    assert len(figures["ratio_err_pct"]) == 5
    assert figures["ratio_err_pct"][1] == pytest.approx(1.0, abs=0.01)
    for index in (0, 2, 3, 4):
        assert abs(figures["ratio_err_pct"][index]) < 0.01


def test_mirror_bench_reads_a_planted_ratio_on_a_p_leg(tmp_path):
    # 0.04 uA drawn off the 4 uA p output leg before its sense source is -1 %
    text = deck("mirror.sp").replace("Vo3a dout3a h3a 0", "Vo3a dout3a h3a 0\nIplant dout3a vss 0.04u")
    figures = run(text, MIRRORS, tmp_path)
    print("ratio_err_pct:", figures["ratio_err_pct"])
    assert figures["ratio_err_pct"][2] == pytest.approx(-1.0, abs=0.01)


CHOPPERS = ["sb_chopper_wn2_wp4_l0p35", "sb_chopper_wn4_wp8_l0p35"]


def test_chopper_bench_against_device_conductances(tmp_path):
    # the on switch IP-OP of the first copy is MN1 and MP1 in parallel, so
    # its resistance at zero drain-source voltage is about 1 / (gds_n + gds_p);
    # the models' source and drain resistances lie outside gds and add 2 %
    text = deck("chopper.sp").replace(".endc", """let gn = @m.x1.xmn1.msky130_fd_pr__nfet_01v8[gds]
let gp = @m.x1.xmp1.msky130_fd_pr__pfet_01v8_lvt[gds]
let hand_ohm = 1 / (gn + gp)
print hand_ohm
.endc""")
    figures = run(text, CHOPPERS, tmp_path)
    print("ron_ohm:", figures["ron_ohm"], "hand_ohm:", figures["hand_ohm"])
    assert len(figures["ron_ohm"]) == 8
    assert figures["ron_ohm"][0] == pytest.approx(figures["hand_ohm"][0], rel=0.03)
    # the cell of twice the width has about half the resistance
    assert figures["ron_ohm"][4] == pytest.approx(figures["ron_ohm"][0] / 2, rel=0.1)


def test_chopper_bench_reads_a_planted_series_resistor(tmp_path):
    # 1 kOhm in series with the OP sense of the first copy adds 1 kOhm
    plain = run(deck("chopper.sp"), CHOPPERS, tmp_path / "plain")
    text = deck("chopper.sp").replace("Vs1 hi s1 0", "Vs1 hi s1x 0\nRplant s1x s1 1k")
    planted = run(text, CHOPPERS, tmp_path / "planted")
    print("plain:", plain["ron_ohm"][0], "planted:", planted["ron_ohm"][0])
    assert planted["ron_ohm"][0] - plain["ron_ohm"][0] == pytest.approx(1000, rel=0.01)
