"""Second review S1: chopper output mean against CLK duty"""

import pytest

from benchdeck import deck, run, waveform
from surebridge.measure.periods import whole_period_mean

CELL = "sb_chopper_wn3p67_wp7p335_l0p35"


def demodulated_mean(tmp_path, duty):
    text = deck("study/chopper_duty.sp").replace(".param duty=0.5", f".param duty={duty}")
    run(text, [CELL], tmp_path)
    t, v = waveform(tmp_path / "chopper_duty.txt")
    return whole_period_mean(t, v, 10e-6, 20e-6)


def test_duty_of_51_percent_leaves_20_uV(tmp_path):
    # a 1 mV offset chopped with phase 1 on for 51 % of the period has a
    # mean of (2 x 0.51 - 1) x 1 mV = 20 uV more than at 50 %
    half = demodulated_mean(tmp_path / "d50", 0.50)
    skew = demodulated_mean(tmp_path / "d51", 0.51)
    print(f"mean at 50 %: {half * 1e6:.3f} uV, at 51 %: {skew * 1e6:.3f} uV", flush=True)
    assert skew - half == pytest.approx(20e-6, abs=1e-6)
