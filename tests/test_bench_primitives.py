"""Pair and mirror benches against planted errors"""

import json
import re
import shutil
import subprocess
import sys

import pytest

from benchdeck import ROOT, deck, run

PAIRS = ["sb_pair_nfet_w1_l0p5_nf4_d2", "sb_pair_nfet_w5_l1_nf12_d2", "sb_pair_nfet_w1_l0p5_nf4_d2_x2",
         "sb_pair_nfet_w26p04_l0p5_nf4_d2", "sb_pair_nfet_w5_l4_nf8_d2", "sb_pair_nfet_w4_l16_nf8_d2",
         "sb_pair_nfet_w5_l2_nf8_d2", "sb_pair_nfet_w12_l16_nf8_d2",
         "sb_pair_pfetlvt_w2_l0p5_nf4_d2", "sb_pair_pfetlvt_w5_l1_nf12_d2", "sb_pair_pfetlvt_w5_l1_nf16_d2_x2",
         "sb_pair_pfetlvt_w25p77_l0p5_nf4_d2_x2", "sb_pair_pfetlvt_w5_l4_nf16_d2", "sb_pair_pfetlvt_w0p75_l16_nf4_d2",
         "sb_pair_pfetlvt_w5_l2_nf8_d2"]
MIRRORS = ["sb_mirror_nfet_w1_l1_nf2_r4_d2", "sb_mirror_nfet_w5_l2_nf12_r1_d2",
           "sb_mirror_pfetlvt_w2_l1_nf4_r1_1_d2", "sb_mirror_pfetlvt_w5_l2_nf12_r1_d2",
           "sb_mirror_pfetlvt_w27p015_l1_nf4_r1_d2", "sb_mirror_nfet_w1_l8_nf4_r1_d2"]


def with_low_gmin(text):
    """The deck with ngspice's gmin at 1e-15 S. A one-row pair's end dummies
    continue DA, and the default 1e-12 S across each of their junctions
    draws current from DA alone: 2.1 uV of offset on the long lvt pair at
    tt, which is the simulator's, not the layout's."""
    title, body = text.split("\n", 1)
    return f"{title}\n.option gmin=1e-15\n{body}"


def test_pair_bench_reads_a_planted_offset(tmp_path):
    # a 100 uV source in series with G1 of the large nfet pair lowers its
    # gate, so the drains are equal at G1 - G2 = +100 uV
    text = with_low_gmin(deck("pair.sp"))
    text = text.replace("Xn2 dan2 dbn2 gn1 gn2", "Vplant gn1 gn1x 100u\nXn2 dan2 dbn2 gn1x gn2")
    figures = run(text, PAIRS, tmp_path)
    print("vos_uv:", figures["vos_uv"], flush=True)
    assert len(figures["vos_uv"]) == len(PAIRS)
    assert figures["vos_uv"][1] == pytest.approx(100, abs=1)
    for value in figures["vos_uv"][:1] + figures["vos_uv"][2:]:
        assert abs(value) < 1


def test_pair_bench_prints_every_pair(tmp_path):
    figures = run(deck("pair.sp"), PAIRS, tmp_path)
    print("vos_uv:", figures["vos_uv"], flush=True)
    assert len(figures["vos_uv"]) == len(PAIRS)
    assert len(re.findall(r"^X\S+ .* sb_pair_", deck("pair.sp"), re.M)) == len(PAIRS)


def test_mirror_bench_reads_a_planted_ratio(tmp_path):
    # 0.1 uA drawn beside the 10 uA output through the same sense source is
    # a ratio error of +1 %
    text = deck("mirror.sp").replace("Vo2 h2 dout2 0", "Vo2 h2 dout2 0\nIplant dout2 vss 0.1u")
    figures = run(text, MIRRORS, tmp_path)
    print("ratio_err_pct:", figures["ratio_err_pct"], flush=True)
    assert len(figures["ratio_err_pct"]) == len(SENSES)
    assert figures["ratio_err_pct"][1] == pytest.approx(1.0, abs=0.01)
    for index in (0, 2, 3, 4, 5, 6):
        assert abs(figures["ratio_err_pct"][index]) < 0.01


def test_mirror_bench_reads_a_planted_ratio_on_a_p_leg(tmp_path):
    # 0.04 uA drawn off the 4 uA p output leg before its sense source is -1 %
    text = deck("mirror.sp").replace("Vo3a dout3a h3a 0", "Vo3a dout3a h3a 0\nIplant dout3a vss 0.04u")
    figures = run(text, MIRRORS, tmp_path)
    print("ratio_err_pct:", figures["ratio_err_pct"], flush=True)
    assert figures["ratio_err_pct"][2] == pytest.approx(-1.0, abs=0.01)


# The mirror's outputs held 0.3 V above and below V(DIN): ratio_hi_pct and
# ratio_lo_pct, one a sense source, in the order of ratio_err_pct, and the
# proposed row on ratio_lo_pct
SENSES = ["Vo1", "Vo2", "Vo3a", "Vo3b", "Vo4", "Vo5", "Vo6"]
N_LEGS = [0, 1, 6]
P_LEGS = [2, 3, 4, 5]
HOLD = 0.3
LO_ROW = (-20, 20)


def one_thread(folder):
    """A run folder whose ngspice evaluates its models on one thread."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    return folder


@pytest.fixture(scope="module")
def mirror_figures(tmp_path_factory):
    figures = run(deck("mirror.sp"), MIRRORS, one_thread(tmp_path_factory.mktemp("mirror")))
    for name in ("ratio_err_pct", "ratio_hi_pct", "ratio_lo_pct"):
        print(f"{name}:", figures.get(name), flush=True)
    return figures


def test_mirror_bench_holds_every_output_above_and_below(mirror_figures):
    assert re.findall(r"^(Vo\w+) ", deck("mirror.sp"), re.M) == SENSES
    for name in ("ratio_err_pct", "ratio_hi_pct", "ratio_lo_pct"):
        assert len(mirror_figures[name]) == len(SENSES), name

    # an n output gives more current above its input, a p output less
    assert all(abs(value) < 0.01 for value in mirror_figures["ratio_err_pct"])
    for index in N_LEGS:
        assert mirror_figures["ratio_hi_pct"][index] > 0 > mirror_figures["ratio_lo_pct"][index]
    for index in P_LEGS:
        assert mirror_figures["ratio_hi_pct"][index] < 0 < mirror_figures["ratio_lo_pct"][index]
    for value in mirror_figures["ratio_lo_pct"]:
        assert LO_ROW[0] < value < LO_ROW[1]


@pytest.mark.parametrize("index, output, source, ohms, current", [
    # 300 kOhm from DOUT of the n 1:1 mirror to its source: 0.3 V / 300 kOhm
    # is 1 uA, 10 % of the 10 uA output
    pytest.param(1, "dout2", "vss", 300e3, 10e-6, id="n_leg"),
    # 750 kOhm from DOUT1 of the p 1:1:1 mirror to its source: 0.3 V / 750 kOhm
    # is 0.4 uA, 10 % of the 4 uA output
    pytest.param(2, "dout3a", "vdd", 750e3, 4e-6, id="p_leg"),
])
def test_mirror_bench_reads_a_planted_output_conductance(index, output, source, ohms, current, mirror_figures,
                                                         tmp_path):
    # the resistor's current moves with the held output voltage while the
    # mirror's does not, so each 0.3 V step moves the figure by
    # 0.3 V / R / I, whatever the input's drain voltage is
    step = HOLD / ohms / current * 100
    sign = 1 if index in N_LEGS else -1
    text = deck("mirror.sp").replace("Vdd vdd 0 {vdd}", f"Vdd vdd 0 {{vdd}}\nRplant {output} {source} {ohms:g}")
    planted = run(text, MIRRORS, one_thread(tmp_path))
    shift = {name: planted[name][index] - mirror_figures[name][index]
             for name in ("ratio_err_pct", "ratio_hi_pct", "ratio_lo_pct")}
    print("planted:", {name: planted[name] for name in ("ratio_err_pct", "ratio_hi_pct", "ratio_lo_pct")}, flush=True)
    print(f"hand step {step:.4f} %, shifts", shift, flush=True)
    assert step == pytest.approx(10.0)
    assert shift["ratio_hi_pct"] - shift["ratio_err_pct"] == pytest.approx(sign * step, abs=0.01)
    assert shift["ratio_err_pct"] - shift["ratio_lo_pct"] == pytest.approx(sign * step, abs=0.01)
    for other in range(len(SENSES)):
        if other != index:
            assert planted["ratio_hi_pct"][other] == pytest.approx(mirror_figures["ratio_hi_pct"][other], abs=1e-6)


# the mirror bench of a copy of the package with a planted fault
RUN_IN_COPY = """
import json, sys
sys.path.insert(0, "tests")
from pathlib import Path
import benchdeck
assert Path(benchdeck.build.__file__).resolve().is_relative_to(Path.cwd().resolve()), benchdeck.build.__file__
folder = Path("bench").resolve()
folder.mkdir()
(folder / ".spiceinit").write_text("set num_threads=1\\n")
print(json.dumps(benchdeck.run(benchdeck.deck("mirror.sp"), sys.argv[1:], folder)))
"""


def test_mirror_bench_reads_gates_on_dout_far_off(mirror_figures, tmp_path):
    copy = tmp_path / "tree"
    print(f"copying surebridge/, cells.toml, tests/faults/, the bench and its runner to {copy}", flush=True)
    shutil.copytree(ROOT / "surebridge", copy / "surebridge", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(ROOT / "cells.toml", copy / "cells.toml")
    shutil.copytree(ROOT / "tests" / "faults", copy / "tests" / "faults")
    shutil.copy(ROOT / "tests" / "benchdeck.py", copy / "tests" / "benchdeck.py")
    (copy / "benches").mkdir()
    shutil.copy(ROOT / "benches" / "mirror.sp", copy / "benches" / "mirror.sp")

    # plant the fault
    print("applying tests/faults/mirror_gates_on_dout.patch", flush=True)
    result = subprocess.run(["patch", "-p1", "-i", "tests/faults/mirror_gates_on_dout.patch"],
                            cwd=copy, capture_output=True, text=True, timeout=60)
    print(result.stdout, end="", flush=True)
    assert result.returncode == 0, result.stdout + result.stderr

    # run the bench on the copy's netlists
    print("running the mirror bench in the copy", flush=True)
    result = subprocess.run([sys.executable, "-c", RUN_IN_COPY, *MIRRORS], cwd=copy, capture_output=True,
                            text=True, timeout=900)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    swapped = json.loads(result.stdout.splitlines()[-1])
    for name in ("ratio_err_pct", "ratio_hi_pct", "ratio_lo_pct"):
        print(f"{name} swapped:", swapped[name], "correct:", mirror_figures[name], flush=True)

    # the equal-voltage row cannot see the fault, the held outputs can
    assert len(swapped["ratio_err_pct"]) == len(SENSES)
    assert all(abs(value) < 0.01 for value in swapped["ratio_err_pct"])
    assert len(swapped["ratio_lo_pct"]) == len(SENSES)
    for value in swapped["ratio_lo_pct"]:
        assert value < 4 * LO_ROW[0] or value > 4 * LO_ROW[1], value
    for index in N_LEGS:
        assert swapped["ratio_hi_pct"][index] > 500 and swapped["ratio_lo_pct"][index] < -90
    for index in P_LEGS:
        assert swapped["ratio_hi_pct"][index] < -90 and swapped["ratio_lo_pct"][index] > 500


CHOPPERS = ["sb_chopper_wn3p67_wp7p335_l0p35", "sb_chopper_wn4_wp8_l0p35", "sb_chopper_wn13p085_wp13p085_l0p35"]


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
    print("ron_ohm:", figures["ron_ohm"], "hand_ohm:", figures["hand_ohm"], flush=True)
    assert len(figures["ron_ohm"]) == 4 * len(CHOPPERS)
    assert figures["ron_ohm"][0] == pytest.approx(figures["hand_ohm"][0], rel=0.03)
    # the 4/8 um cell has about 3.67/4 of the resistance of the 3.67/7.335 um cell
    assert figures["ron_ohm"][4] == pytest.approx(figures["ron_ohm"][0] * 3.67 / 4, rel=0.1)


def test_chopper_bench_reads_a_planted_series_resistor(tmp_path):
    # 1 kOhm in series with the OP sense of the first copy adds 1 kOhm
    plain = run(deck("chopper.sp"), CHOPPERS, tmp_path / "plain")
    text = deck("chopper.sp").replace("Vs1 hi s1 0", "Vs1 hi s1x 0\nRplant s1x s1 1k")
    planted = run(text, CHOPPERS, tmp_path / "planted")
    print("plain:", plain["ron_ohm"][0], "planted:", planted["ron_ohm"][0], flush=True)
    assert planted["ron_ohm"][0] - plain["ron_ohm"][0] == pytest.approx(1000, rel=0.01)
