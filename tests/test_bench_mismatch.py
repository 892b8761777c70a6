"""Mismatch benches against the specification's benches and planted errors"""

import pytest

from benchdeck import deck, run

PAIRS = ["sb_pair_nfet_w1_l0p5_nf4_d2", "sb_pair_nfet_w5_l1_nf12_d2", "sb_pair_nfet_w1_l0p5_nf4_d2_x2",
         "sb_pair_nfet_w26p04_l0p5_nf4_d2", "sb_pair_nfet_w5_l4_nf8_d2", "sb_pair_nfet_w4_l16_nf8_d2",
         "sb_pair_nfet_w5_l2_nf8_d2", "sb_pair_nfet_w12_l16_nf8_d2",
         "sb_pair_pfetlvt_w2_l0p5_nf4_d2", "sb_pair_pfetlvt_w5_l1_nf12_d2", "sb_pair_pfetlvt_w5_l1_nf16_d2_x2",
         "sb_pair_pfetlvt_w25p77_l0p5_nf4_d2_x2", "sb_pair_pfetlvt_w5_l4_nf16_d2", "sb_pair_pfetlvt_w0p75_l16_nf4_d2",
         "sb_pair_pfetlvt_w5_l2_nf8_d2"]
PAIR_NAMES = ["vos_nfet_w1_l0p5_uv", "vos_nfet_w5_l1_uv", "vos_nfet_w1_l0p5_x2_uv", "vos_nfet_w26_l0p5_uv",
              "vos_nfet_w5_l4_uv", "vos_nfet_w4_l16_uv", "vos_nfet_w5_l2_uv", "vos_nfet_w12_l16_uv",
              "vos_lvt_w2_l0p5_uv", "vos_lvt_w5_l1_uv", "vos_lvt_w5_l1_x2_uv", "vos_lvt_w26_l0p5_x2_uv",
              "vos_lvt_w5_l4_uv", "vos_lvt_w0p75_l16_uv", "vos_lvt_w5_l2_uv"]
MIRRORS = ["sb_mirror_nfet_w1_l1_nf2_r4_d2", "sb_mirror_nfet_w5_l2_nf12_r1_d2", "sb_mirror_pfetlvt_w2_l1_nf4_r1_1_d2",
           "sb_mirror_pfetlvt_w5_l2_nf12_r1_d2", "sb_mirror_pfetlvt_w27p015_l1_nf4_r1_d2",
           "sb_mirror_nfet_w1_l8_nf4_r1_d2"]
MIRROR_NAMES = ["ratio_n14_pct", "ratio_n11_pct", "ratio_lvt111a_pct", "ratio_lvt111b_pct", "ratio_lvt11_pct",
                "ratio_lvt11_w27_pct", "ratio_n11_l8_pct"]
ARRAYS = ["sb_mim_8x8_4_4", "sb_mim_8x8_40_40", "sb_mim_8x8_64_2_64_2", "sb_mim_8x8_6_7", "sb_mim_8x8_3_4",
          "sb_mim_8x8_2_4", "sb_mim_7p5x7p5_2_3"]
ARRAY_NAMES = ["ratio_4_4_pct", "ratio_40_40_pct", "ratio_64_2a_pct", "ratio_64_2b_pct", "ratio_6_7_pct",
               "ratio_3_4_pct", "ratio_2_4_pct", "ratio_2_3_pct"]
SEED = 3


def test_coarse_offset_equals_the_fine_one(tmp_path):
    # one mismatch sample: steps of 0.5 mV against the specification bench's 50 uV
    coarse = run(deck("pair_mm.sp"), PAIRS, tmp_path / "coarse", seed=SEED)
    fine = run(deck("pair.sp"), PAIRS, tmp_path / "fine", seed=SEED)
    values = [coarse[name][0] for name in PAIR_NAMES]
    print("0.5 mV steps:", values, "50 uV steps:", fine["vos_uv"], flush=True)
    assert any(abs(value) > 100 for value in values), "the sample drew no mismatch"
    assert values == pytest.approx(fine["vos_uv"], abs=1)


def test_coarse_sweep_reads_a_planted_offset(tmp_path):
    # +100 uV before G1 of the large nfet pair, -100 uV before G1 of the large two-row lvt pair
    # gmin at 1e-15 S, as test_bench_primitives.with_low_gmin gives the reason for
    title, body = deck("pair_mm.sp").split("\n", 1)
    text = f"{title}\n.option gmin=1e-15\n{body}"
    text = text.replace("Xn2 dan2 dbn2 gn1 gn2", "Vplant gn1 gx 100u\nXn2 dan2 dbn2 gx gn2")
    text = text.replace("Xp3 dap3 dbp3 gp1 gp2", "Vplant2 gp1 gy -100u\nXp3 dap3 dbp3 gy gp2")
    figures = run(text, PAIRS, tmp_path)
    print({name: figures[name] for name in PAIR_NAMES}, flush=True)
    assert figures["vos_nfet_w5_l1_uv"][0] == pytest.approx(100, abs=1)
    assert figures["vos_lvt_w5_l1_x2_uv"][0] == pytest.approx(-100, abs=1)
    for name in set(PAIR_NAMES) - {"vos_nfet_w5_l1_uv", "vos_lvt_w5_l1_x2_uv"}:
        assert abs(figures[name][0]) < 1


def test_mirror_ratios_equal_the_mirror_bench(tmp_path):
    single = run(deck("mirror_mm.sp"), MIRRORS, tmp_path / "single", seed=SEED)
    full = run(deck("mirror.sp"), MIRRORS, tmp_path / "full", seed=SEED)
    values = [single[name][0] for name in MIRROR_NAMES]
    print("mirror_mm:", values, "mirror:", full["ratio_err_pct"], flush=True)
    assert any(abs(value) > 0.1 for value in values), "the sample drew no mismatch"
    assert values == pytest.approx(full["ratio_err_pct"], abs=1e-6)


def test_ac_ratio_equals_the_charge_ratio(tmp_path):
    ac = run(deck("mim_mm.sp"), ARRAYS, tmp_path / "ac", seed=SEED)
    charge = run(deck("mim.sp"), ARRAYS, tmp_path / "charge", seed=SEED)
    values = [ac[name][0] for name in ARRAY_NAMES]
    print("mim_mm:", values, "mim:", charge["ratio_err_pct"], flush=True)
    assert values == pytest.approx(charge["ratio_err_pct"], abs=0.005)


def test_ac_ratio_reads_a_planted_capacitor(tmp_path):
    # 1 % of capacitor 1 of the 40 + 40 array beside it: 40 units of about 133 fF
    text = deck("mim_mm.sp").replace("Vt1b mid t1b 0", "Vt1b mid t1b 0\nCplant t1b b1b 53.1f")
    plain = run(deck("mim_mm.sp"), ARRAYS, tmp_path / "plain")
    planted = run(text, ARRAYS, tmp_path / "planted")
    unit = 2e-15 * (8 + 0.15) ** 2
    expected = (1 + 53.1e-15 / (40 * unit)) * 100 - 100
    print("planted:", planted["ratio_40_40_pct"], "hand:", expected, flush=True)
    assert planted["ratio_40_40_pct"][0] - plain["ratio_40_40_pct"][0] == pytest.approx(expected, rel=0.01)
