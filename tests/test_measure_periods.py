"""Whole-period averages"""

import numpy as np
import pytest

from surebridge.measure.periods import MeasureError, whole_period_mean


def square(duty, period=10e-6, high=1e-3, low=-1e-3, periods=5, points=4000):
    t = np.linspace(0, periods * period, points * periods + 1)
    phase = (t % period) / period
    return t, np.where(phase < duty, high, low)


def test_mean_of_a_square_wave_is_two_d_minus_one():
    # 51 % duty of +-1 mV: (2 x 0.51 - 1) x 1 mV = 20 uV, to the sampling step
    t, v = square(0.51)
    mean = whole_period_mean(t, v, 10e-6, 0.0)
    print("mean:", mean)
    assert mean == pytest.approx(20e-6, abs=0.5e-6)


def test_mean_of_a_sine_over_whole_periods_is_its_offset():
    t = np.linspace(0, 1e-3, 20001)
    v = 0.9 + 0.2 * np.sin(2 * np.pi * 5e3 * t + 0.3)
    assert whole_period_mean(t, v, 200e-6, 37e-6, periods=4) == pytest.approx(0.9, abs=1e-6)


def test_start_between_samples_is_interpolated():
    # a ramp's mean over [s, s + T] is its value at s + T / 2
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = 2.0 * t
    assert whole_period_mean(t, v, 1.5, 0.25, periods=2) == pytest.approx(2.0 * (0.25 + 1.5))


def test_takes_every_whole_period_that_fits():
    # periods 0-1 and 1-2 of a wave that is 0 then 1: the third is cut off
    t = np.array([0.0, 0.999, 1.0, 2.0, 2.5])
    v = np.array([0.0, 0.0, 1.0, 1.0, 1.0])
    assert whole_period_mean(t, v, 1.0, 0.0) == pytest.approx((0.0 + 1.0) / 2, abs=1e-3)


@pytest.mark.parametrize("t, v, period, start, periods, words", [
    ([0, 1, 2], [0, 1], 1.0, 0.0, None, "one length"),
    ([0], [0], 1.0, 0.0, None, "two points"),
    ([0, 1, 1, 2], [0, 1, 2, 3], 1.0, 0.0, None, "rise strictly"),
    ([0, 2, 1], [0, 1, 2], 1.0, 0.0, None, "rise strictly"),
    ([0, 1, 2], [0, float("nan"), 2], 1.0, 0.0, None, "finite"),
    ([0, 1, 2], [0, 1, 2], 0.0, 0.0, None, "positive"),
    ([0, 1, 2], [0, 1, 2], 1.0, -0.5, None, "before"),
    ([0, 1, 2], [0, 1, 2], 1.5, 1.0, None, "do not fit"),
    ([0, 1, 2], [0, 1, 2], 1.0, 0.0, 3, "do not fit"),
    ([0, 1, 2], [0, 1, 2], 1.0, 0.0, 0, "do not fit"),
])
def test_refused_waveforms(t, v, period, start, periods, words):
    with pytest.raises(MeasureError, match=words):
        whole_period_mean(t, v, period, start, periods)


def test_just_one_whole_period_fits():
    t = np.array([0.0, 0.5, 1.0])
    v = np.array([1.0, 3.0, 1.0])
    assert whole_period_mean(t, v, 1.0, 0.0) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        whole_period_mean(t, v, 1.0 + 1e-6, 0.0)
