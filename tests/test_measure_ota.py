"""OTA bench figures"""

import cmath
import math
import os
import re
import shutil
import subprocess
import sys
from decimal import Decimal
from pathlib import Path

import pytest

from checkrun import CASES, ROOT
from surebridge.measure.ota import (RAMP_START_S, SMALL_STEP_S, STEP_END_S, STEP_HIGH_V, STEP_LOW_V, MeasureError,
                                    loop_gain, open_loop, overshoot, probed_loop, read_wrdata, slew, tracked_range,
                                    turn_off)

SYSTEM_PYTHON = Path("/usr/bin/python3")
TRAN_BENCH = ROOT / "benches" / "ota" / "tran.sp"
TRAN_RUNS = ("fast_rise", "slow_rise", "short", "named")

# measure_loop_probe.sp: the loops past the rows' limits as (gain, p1, p2), its
# amplifier's input and output resistances, and the names the ac bench prints
LOOP_CASES = {"pm_above": (17235, 100, 2.6508e6), "pm_below": (17410, 100, 2.5461e6),
              "gbw_below": (10536, 100, 2.7191e6)}
PROBE_RIN = 10e3
PROBE_ROUT = 5e3
AC_FIGURES = ["gain_db", "gbw_mhz", "pm_deg", "loop_db", "gbw_inp_mhz", "pm_inp_deg", "gbw_inn_mhz", "pm_inn_deg",
              "overshoot_pct"]

# SPICE scale suffixes as powers of ten
EXPONENTS = {"t": 12, "g": 9, "meg": 6, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)


def simulate(deck, folder, subfolders=()):
    """Run a test deck in folder with ngspice on one thread."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    for name in subfolders:
        (folder / name).mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    print(f"running {deck} in {folder}", flush=True)
    result = subprocess.run([ngspice, "-b", str(CASES / deck)], cwd=folder, capture_output=True,
                            text=True, timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-3000:]
    assert "Error" not in log, log[-3000:]
    return folder


def measure(kind, folder, python=sys.executable):
    """Run the figures' program from the repository root; returns its exit
    status, figures and error text."""
    result = subprocess.run([str(python), "-m", "surebridge.measure.ota", kind, "--folder", str(folder)], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    print(f"{kind} {folder.name}: status {result.returncode}, {figures}, {result.stderr.strip()!r}", flush=True)
    return result.returncode, figures, result.stderr


def two_pole(gain, pole_low, pole_high):
    """Unity-gain frequency and phase margin of gain / ((1 + jf/p1)(1 + jf/p2)).

    |H| = 1 is a quadratic in f^2: f^4 + (p1^2 + p2^2) f^2 - (A^2 - 1) p1^2 p2^2 = 0.
    """
    total = pole_low ** 2 + pole_high ** 2
    square = (-total + math.sqrt(total ** 2 + 4 * (gain ** 2 - 1) * pole_low ** 2 * pole_high ** 2)) / 2
    unity = math.sqrt(square)
    margin = 180 - math.degrees(math.atan(unity / pole_low) + math.atan(unity / pole_high))
    return unity, margin


def closed_loop_overshoot(gain, pole_low, pole_high):
    """Step overshoot in percent of a unity-gain follower round the two-pole
    loop, a second-order system of damping (p1 + p2) / (2 sqrt((1 + A) p1 p2))."""
    damping = (pole_low + pole_high) / (2 * math.sqrt((1 + gain) * pole_low * pole_high))
    if damping >= 1:
        return 0.0
    return 100 * math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))


@pytest.fixture(scope="module")
def loop_run(tmp_path_factory):
    # ac.txt, then the other three
    folder = simulate("measure_two_pole.sp", tmp_path_factory.mktemp("two_pole"))
    return simulate("measure_loop_probe.sp", folder, LOOP_CASES)


@pytest.fixture(scope="module")
def tran_run(tmp_path_factory):
    return simulate("measure_tran.sp", tmp_path_factory.mktemp("tran"), TRAN_RUNS)


# wrdata reader

def write(folder, text, name="data.txt"):
    path = folder / name
    path.write_text(text)
    return path


@pytest.mark.parametrize("text", [
    " 1.0e+00  2.0e+01  1.0e+00 -3.0e+00 \n 1.0e+01  1.0e+01  1.0e+01 -4.5e+01 \n",
    " 1.0e+00  2.0e+01 -3.0e+00 \n 1.0e+01  1.0e+01 -4.5e+01 \n",
    " frequency  loop_db  frequency  loop_deg \n 1.0e+00  2.0e+01  1.0e+00 -3.0e+00 \n"
    " 1.0e+01  1.0e+01  1.0e+01 -4.5e+01 \n",
    " frequency  LOOP_DB  loop_deg \n 1 20 -3 \n 10 10 -45 \n",
], ids=["pairs", "one_scale", "pairs_named", "one_scale_named"])
def test_reader_takes_either_layout(tmp_path, text):
    columns = read_wrdata(write(tmp_path, text), ["loop_db", "loop_deg"])
    assert columns == {"scale": [1.0, 10.0], "loop_db": [20.0, 10.0], "loop_deg": [-3.0, -45.0]}


@pytest.mark.parametrize("text", [
    " 1  0.5 -0.25  1  7 \n 2  0.75  0.125  2  8 \n",
    " time  v(a)  v(a)  time  b \n 1  0.5 -0.25  1  7 \n 2  0.75  0.125  2  8 \n",
    " 1  0.5 -0.25  7 \n 2  0.75  0.125  8 \n",
], ids=["pairs", "pairs_named", "one_scale"])
def test_reader_takes_complex_vectors(tmp_path, text):
    columns = read_wrdata(write(tmp_path, text), ["v(a)", "b"], complex_vectors={"v(a)"})
    assert columns == {"scale": [1.0, 2.0], "v(a)": [0.5 - 0.25j, 0.75 + 0.125j], "b": [7.0, 8.0]}


@pytest.mark.parametrize("text, words", [
    ("", "empty file"),
    ("  \n\n", "empty file"),
    (" frequency  loop_db  frequency  loop_deg \n", "no data rows"),
    (" 1 20 1 -3 5 \n 10 10 10 -45 6 \n", "line 1 has 5 fields, not 4"),
    (" 1 20 1 -3 \n 10 10 10 \n", "line 2 has 3 fields, not 4"),
    (" 1 20 1 -3 \n\n 10 10 10 -45 \n", "line 2 has 0 fields"),
    (" 1 20 1 -3 \n 10 1.0e+0x 10 -45 \n", "'1.0e+0x' is not a number"),
    (" 1 20 1 -3 \n 10 1_0 10 -45 \n", "'1_0' is not a number"),
    (" 1 20 1 -3 \n 10 nan 10 -45 \n", "'nan' is not a finite number"),
    (" 1 20 1 -3 \n 10 10 10 -nan \n", "'-nan' is not a finite number"),
    (" 1 20 1 inf \n 10 10 10 -45 \n", "'inf' is not a finite number"),
    (" 1 20 1 -3 \n 10 1e999 10 -45 \n", "'1e999' is not a finite number"),
    (" 1 20 1 -3 \n 10 10 11 -45 \n", "the scale of loop_deg is 11, not 10"),
    (" frequency loop_deg frequency loop_db \n 1 20 1 -3 \n", "does not name loop_db, loop_deg"),
    (" frequency loop_db time loop_deg \n 1 20 1 -3 \n", "over one scale"),
    (" frequency loop_db loop_deg \n 1 20 1 -3 \n", "the names row has 3 fields, the data 4"),
])
def test_reader_refuses(tmp_path, text, words):
    with pytest.raises(MeasureError, match=re.escape(words)) as refused:
        read_wrdata(write(tmp_path, text), ["loop_db", "loop_deg"])
    print(refused.value, flush=True)


def test_reader_refuses_a_missing_file_and_binary_bytes(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_wrdata(tmp_path / "ac.txt", ["loop_db"])
    path = tmp_path / "ac.txt"
    path.write_bytes(b"\x00\xff\xfe 1 2\n")
    with pytest.raises(MeasureError, match="not a text file"):
        read_wrdata(path, ["loop_db"])


# open loop

@pytest.mark.parametrize("phase, margin", [
    ([0, -60, -90, -170, -180], 180 - 0.8 * 60),
    ([0, -150, -100, -110, -120], 180 - 0.8 * 150),
], ids=["first_better", "first_worse"])
def test_open_loop_takes_the_first_of_two_crossings(phase, margin):
    # 20 -> -5 dB over a decade crosses at 10^0.8 Hz; 5 -> -10 dB crosses again later
    gain, unity, found = open_loop([1, 10, 100, 1000, 1e4], [20, -5, 5, -10, -20], phase)
    print(f"gain {gain} dB, unity {unity:.6g} Hz, margin {found:.4f} deg", flush=True)
    assert unity == pytest.approx(10 ** 0.8, rel=1e-12)
    assert found == pytest.approx(margin, abs=1e-9)


def test_open_loop_gain_is_the_first_point_not_the_peak():
    gain, unity, margin = open_loop([1, 10, 100], [10, 20, -20], [0, -20, -40])
    assert gain == 10
    assert unity == pytest.approx(10 ** 1.5)
    assert margin == pytest.approx(150)


def test_open_loop_unwraps_a_phase_past_minus_180():
    # three poles at 100 Hz, 100 kHz and 100 kHz with a gain of 1e4: the phase
    # passes -180 deg before the unity-gain frequency, so the margin is negative
    freq = [10 ** (k / 50) for k in range(0, 401)]
    loop = [1e4 / ((1 + 1j * f / 100) * (1 + 1j * f / 1e5) ** 2) for f in freq]
    gain_db = [20 * math.log10(abs(value)) for value in loop]
    wrapped = [math.degrees(cmath.phase(value)) for value in loop]
    smooth = [-math.degrees(math.atan(f / 100) + 2 * math.atan(f / 1e5)) for f in freq]
    assert max(wrapped) > 170 and min(smooth) < -260
    gain, unity, margin = open_loop(freq, gain_db, wrapped)
    print(f"unity {unity:.6g} Hz, margin {margin:.3f} deg", flush=True)
    assert margin < -10
    assert open_loop(freq, gain_db, smooth) == pytest.approx((gain, unity, margin), rel=1e-12)
    assert open_loop(freq, gain_db, [value + 720 for value in smooth]) == \
        pytest.approx((gain, unity, margin), rel=1e-12)


@pytest.mark.parametrize("last, refused", [(0.001, True), (-0.001, False)])
def test_open_loop_needs_the_gain_to_fall_through_0_db(last, refused):
    if refused:
        with pytest.raises(MeasureError, match="never falls through 0 dB"):
            open_loop([1, 10, 100], [40, 20, last], [0, -45, -90])
    else:
        assert open_loop([1, 10, 100], [40, 20, last], [0, -45, -90])[1] == pytest.approx(100, rel=1e-3)


@pytest.mark.parametrize("first, refused", [(-0.001, True), (0.0, False)])
def test_open_loop_refuses_a_gain_below_0_db_at_the_first_point(first, refused):
    if refused:
        with pytest.raises(MeasureError, match="already -0.001 dB at the first point"):
            open_loop([1, 10], [first, -20], [0, -45])
    else:
        assert open_loop([1, 10], [first, -20], [0, -45]) == (0.0, 1.0, 180.0)


@pytest.mark.parametrize("freq, gain_db, phase, words", [
    ([1], [20], [0], "at least two points"),
    ([1, 10, 10], [20, 10, -10], [0, -10, -20], "must rise"),
    ([1, 10, 5], [20, 10, -10], [0, -10, -20], "must rise"),
    ([0, 10, 100], [20, 10, -10], [0, -10, -20], "positive"),
    ([1, 10, 100], [20, 10], [0, -10, -20], "column of 2"),
    ([1, 10, 100], [20, math.nan, -10], [0, -10, -20], "finite"),
    ([1, 10, 100], [20, 10, -10], [180, 170, 160], "not within 90 deg of zero"),
    ([1, 10, 100], [20, 10, -10], [-90, -120, -150], "not within 90 deg of zero"),
])
def test_open_loop_refuses(freq, gain_db, phase, words):
    with pytest.raises(MeasureError, match=words):
        open_loop(freq, gain_db, phase)


# slew

def test_slew_of_a_slow_rise_and_a_fast_fall():
    # 1 V in 2 us up and in 1 us down
    times = [0, 1e-6, 3e-6, 4e-6, 5e-6, 6e-6]
    rise, fall, least = slew(times, [0.4, 0.4, 1.4, 1.4, 0.4, 0.4], 0.4, 1.4)
    print(f"rise {rise} V/us, fall {fall} V/us", flush=True)
    assert (rise, fall, least) == pytest.approx((0.5, 1.0, 0.5), rel=1e-9)


def test_slew_of_a_fast_rise_and_a_slow_fall():
    times = [0, 1e-6, 2e-6, 4e-6, 6e-6, 7e-6]
    rise, fall, least = slew(times, [0.4, 0.4, 1.4, 1.4, 0.4, 0.4], 0.4, 1.4)
    assert (rise, fall, least) == pytest.approx((1.0, 0.5, 0.5), rel=1e-9)


def test_slew_takes_the_fall_after_the_rise():
    # a fast fall at the start comes before any rise and is not the falling edge
    times = [0, 0.5e-6, 1e-6, 2e-6, 3e-6, 5e-6, 6e-6]
    rise, fall, least = slew(times, [1.4, 0.4, 0.4, 1.4, 1.4, 0.4, 0.4], 0.4, 1.4)
    assert (rise, fall, least) == pytest.approx((1.0, 0.5, 0.5), rel=1e-9)


def test_slew_interpolates_between_samples():
    # 1 V/us up from 0.2 V and 2 V/us down from 1.6 V, with every level crossed between samples
    def level(t):
        if t <= 1.4:
            return 0.2 + t
        if t <= 2.0:
            return 1.6
        return max(0.2, 1.6 - 2 * (t - 2.0))

    times = [0, 0.17, 0.61, 1.07, 1.4, 2.0, 2.13, 2.49, 2.7, 3.0]
    values = [level(t) for t in times]
    assert slew([t * 1e-6 for t in times], values, 0.4, 1.4) == pytest.approx((1.0, 2.0, 1.0), rel=1e-9)


@pytest.mark.parametrize("peak, refused", [(1.299, True), (1.301, False)])
def test_slew_needs_the_90_percent_level(peak, refused):
    times = [0, 1e-6, 2e-6, 3e-6, 4e-6]
    values = [0.4, 0.4, peak, peak, 0.4]
    if refused:
        with pytest.raises(MeasureError, match="passes 0.5 V at 1.1.* but never reaches 1.3 V"):
            slew(times, values, 0.4, 1.4)
    else:
        assert slew(times, values, 0.4, 1.4)[0] > 0


@pytest.mark.parametrize("trough, refused", [(0.501, True), (0.499, False)])
def test_slew_needs_the_fall_to_complete(trough, refused):
    times = [0, 1e-6, 2e-6, 3e-6, 4e-6]
    values = [0.4, 0.4, 1.4, 1.4, trough]
    if refused:
        with pytest.raises(MeasureError, match="falling edge passes 1.3 V at 3.1.* but never reaches 0.5 V"):
            slew(times, values, 0.4, 1.4)
    else:
        assert slew(times, values, 0.4, 1.4)[1] > 0


@pytest.mark.parametrize("values, low, high, words", [
    ([0.4, 0.45, 0.499, 0.4], 0.4, 1.4, "never rises through 0.5 V"),
    ([0.4, 1.4, 1.4, 1.4], 0.4, 1.4, "never falls through 1.3 V"),
    ([0.4, 1.4, 1.4, 0.4], 1.4, 0.4, "not above"),
    ([0.4, 1.4, math.inf, 0.4], 0.4, 1.4, "finite"),
])
def test_slew_refuses(values, low, high, words):
    with pytest.raises(MeasureError, match=words):
        slew([0, 1e-6, 2e-6, 3e-6], values, low, high)


# tracked range

VIN = [0.0, 0.25, 0.5, 0.75, 1.0, 1.25, 1.5, 1.75]


def follower(errors):
    return [given + error for given, error in zip(VIN, errors)]


# at 0 V the output is the error to the last bit, so a spike there meets the limit exactly
GRID = [-0.75, -0.5, -0.25, 0.0, 0.25, 0.5, 0.75]


@pytest.mark.parametrize("spike, low", [(0.0099, -0.55), (0.0100, 0.0)], ids=["9.9mV", "10.0mV"])
def test_tracked_range_stops_at_10_mv_below(spike, low):
    vout = [given + error for given, error in zip(GRID, [0.05, 0.0, 0.0, spike, 0.0, 0.0, -0.05])]
    found = tracked_range(GRID, vout, centre=0.5)
    print(f"spike {spike * 1e3:.1f} mV: {found}", flush=True)
    assert found == pytest.approx((low, 0.55, 0.55 - low), abs=1e-9)


@pytest.mark.parametrize("spike, high", [(-0.0099, 0.55), (-0.0100, 0.0)], ids=["9.9mV", "10.0mV"])
def test_tracked_range_stops_at_10_mv_above(spike, high):
    vout = [given + error for given, error in zip(GRID, [0.05, 0.0, 0.0, spike, 0.0, 0.0, -0.05])]
    found = tracked_range(GRID, vout, centre=-0.5)
    print(f"spike {spike * 1e3:.1f} mV: {found}", flush=True)
    assert found == pytest.approx((-0.55, high, high + 0.55), abs=1e-9)


@pytest.mark.parametrize("offset, refused", [(0.0100, True), (-0.0100, True), (0.0099, False)])
def test_tracked_range_needs_the_centre_within_the_limit(offset, refused):
    vout = [given + error for given, error in zip(GRID, [0.05, 0.0, 0.0, offset, 0.0, 0.0, -0.05])]
    if refused:
        with pytest.raises(MeasureError, match="off at 0 V, the point nearest the centre"):
            tracked_range(GRID, vout, centre=0.0)
    else:
        assert tracked_range(GRID, vout, centre=0.0) == pytest.approx((-0.55, 0.55, 1.1), abs=1e-9)


def test_tracked_range_keeps_to_the_stretch_about_the_centre():
    # 0.0 to 0.5 V is good but cut off from the centre at 1.0 V by a bad sample at 0.75 V
    found = tracked_range(VIN, follower([0.0, 0.0, 0.0, 0.02, 0.0, 0.02, 0.0, 0.0]))
    assert found == pytest.approx((0.875, 1.125, 0.25), abs=1e-9)


def test_tracked_range_interpolates_the_signed_error():
    # -5 mV to +20 mV over 0.25 V passes +10 mV three fifths of the way
    found = tracked_range(VIN, follower([0.05, 0.02, -0.005, 0.0, 0.0, 0.0, -0.005, -0.02]))
    assert found == pytest.approx((0.5 - 0.6 * 0.25, 1.5 + 1 / 3 * 0.25, 1.0 + 0.25 * (0.6 + 1 / 3)), abs=1e-9)


@pytest.mark.parametrize("start, rail, low", [
    (0.0, 0.0, 0.0), (0.001, 0.0, 0.001), (-0.001, 0.0, -0.001),
], ids=["on", "1mV_above", "1mV_below"])
def test_tracked_range_ends_on_the_rail(start, rail, low):
    # a sweep that tracks down to its first point ends there when that point is on VSS
    vin = [start] + VIN[1:]
    vout = [given + error for given, error in zip(vin, [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.05])]
    found = tracked_range(vin, vout, low_rail=rail)
    print(f"start {start} V: {found}", flush=True)
    assert found[0] == pytest.approx(low, abs=1e-12)


@pytest.mark.parametrize("start", [0.0011, -0.0011], ids=["1.1mV_above", "1.1mV_below"])
def test_tracked_range_off_the_rail_is_refused(start):
    vin = [start] + VIN[1:]
    vout = [given + error for given, error in zip(vin, [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.05])]
    with pytest.raises(MeasureError, match="up to the end of the sweep"):
        tracked_range(vin, vout, low_rail=0.0)


@pytest.mark.parametrize("vin, errors, words", [
    (VIN, [0.05, 0.0, 0.0, 0.0, 0.02, 0.0, 0.0, 0.05], "20 mV off at 1 V, the point nearest the centre"),
    (VIN, [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.05], "up to the end of the sweep at 0 V"),
    (VIN, [0.05, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0], "up to the end of the sweep at 1.75 V"),
    ([0.0, 0.5, 0.5, 1.0, 1.5, 1.8], [0.05, 0, 0, 0, 0, 0.05], "must rise"),
    ([0.0, 0.5, 0.4, 1.0, 1.5, 1.8], [0.05, 0, 0, 0, 0, 0.05], "must rise"),
    ([1.0, 1.2, 1.4], [0.05, 0.0, 0.05], "outside the sweep"),
])
def test_tracked_range_refuses(vin, errors, words):
    vout = [given + error for given, error in zip(vin, errors)]
    with pytest.raises(MeasureError, match=words):
        tracked_range(vin, vout)


# ngspice decks through the program

def test_loop_figures_read_the_probe_alone(loop_run, tmp_path):
    # the load study's kind reads probe.txt and nothing else, and gives the ac kind's loop figures
    shutil.copy(loop_run / "probe.txt", tmp_path / "probe.txt")
    unity, margin = two_pole(1e4, 100, 2e6)
    status, figures, errors = measure("loop", tmp_path)
    assert status == 0, errors
    assert list(figures) == ["gbw_mhz", "pm_deg", "loop_db"]
    assert figures["gbw_mhz"] == pytest.approx(unity / 1e6, rel=1e-4)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.01)
    (tmp_path / "probe.txt").unlink()
    status, figures, errors = measure("loop", tmp_path)
    assert status == 1 and not figures and "probe.txt: no such file" in errors


def test_ac_figures_of_a_two_pole_loop(loop_run):
    unity, margin = two_pole(1e4, 100, 2e6)
    gain = 80 - 10 * math.log10(1 + (1 / 100) ** 2) - 10 * math.log10(1 + (1 / 2e6) ** 2)
    status, figures, errors = measure("ac", loop_run)
    print(f"hand: gain {gain:.6g} dB, unity {unity / 1e6:.6g} MHz, margin {margin:.4f} deg", flush=True)
    assert status == 0, errors
    assert list(figures)[:3] == ["gain_db", "gbw_mhz", "pm_deg"]
    assert list(figures) == AC_FIGURES
    assert figures["gain_db"] == pytest.approx(gain, abs=1e-3)
    assert figures["gbw_mhz"] == pytest.approx(unity / 1e6, rel=1e-4)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.01)
    assert figures["loop_db"] == pytest.approx(gain, abs=1e-3)
    for side in ("inp", "inn"):
        assert figures[f"gbw_{side}_mhz"] == pytest.approx(unity / 1e6, rel=1e-4)
        assert figures[f"pm_{side}_deg"] == pytest.approx(margin, abs=0.01)
    assert figures["overshoot_pct"] == pytest.approx(closed_loop_overshoot(1e4, 100, 2e6), abs=0.05)


def test_every_layout_of_the_loop_reads_alike(loop_run):
    columns = read_wrdata(loop_run / "ac.txt", ["loop_db", "loop_deg"])
    assert read_wrdata(loop_run / "ac_named.txt", ["loop_db", "loop_deg"]) == columns
    complex_columns = read_wrdata(loop_run / "ac_complex.txt", ["v(out)"], complex_vectors={"v(out)"})
    assert complex_columns["scale"] == columns["scale"]
    gain_db = [20 * math.log10(abs(value)) for value in complex_columns["v(out)"]]
    phase = [math.degrees(cmath.phase(value)) for value in complex_columns["v(out)"]]
    assert gain_db == pytest.approx(columns["loop_db"], abs=1e-6)
    assert open_loop(columns["scale"], gain_db, phase) == \
        pytest.approx(open_loop(columns["scale"], columns["loop_db"], columns["loop_deg"]), rel=1e-6)


@pytest.mark.parametrize("run, rise, fall", [("fast_rise", 1.0, 0.5), ("slow_rise", 0.5, 1.0)])
def test_tran_figures_of_known_steps(tran_run, run, rise, fall):
    status, figures, errors = measure("tran", tran_run / run)
    assert status == 0, errors
    assert list(figures) == ["slew_v_us", "slew_rise_v_us", "slew_fall_v_us"]
    assert figures["slew_rise_v_us"] == pytest.approx(rise, rel=1e-4)
    assert figures["slew_fall_v_us"] == pytest.approx(fall, rel=1e-4)
    assert figures["slew_v_us"] == pytest.approx(0.5, rel=1e-4)


def test_tran_of_a_step_short_of_90_percent_fails(tran_run):
    status, figures, errors = measure("tran", tran_run / "short")
    assert status == 1
    assert figures == {}
    assert "ota tran:" in errors and "never reaches 1.3 V" in errors


@pytest.mark.parametrize("run", ["fast_rise", "slow_rise", "short"])
def test_swing_figures_of_a_known_error_profile(tran_run, run):
    status, figures, errors = measure("swing", tran_run / run)
    assert status == 0, errors
    assert list(figures) == ["swing_v", "swing_low_v", "swing_high_v"]
    assert figures["swing_low_v"] == pytest.approx(0.25, abs=1e-5)
    assert figures["swing_high_v"] == pytest.approx(1.45, abs=1e-5)
    assert figures["swing_v"] == pytest.approx(1.2, abs=2e-5)


def test_every_layout_of_the_tran_run_reads_alike(tran_run):
    # one scale and a names row, as a .spiceinit that sets wr_singlescale and wr_vecnames gives
    vectors = ["v(out)", "v(inp)"]
    assert read_wrdata(tran_run / "named" / "tran.txt", vectors) == \
        read_wrdata(tran_run / "slow_rise" / "tran.txt", vectors)
    for kind in ("tran", "swing"):
        assert measure(kind, tran_run / "named") == measure(kind, tran_run / "slow_rise")


def test_system_python_runs_the_program(loop_run, tran_run):
    assert SYSTEM_PYTHON.exists(), f"{SYSTEM_PYTHON} is missing"
    for kind, folder in (("ac", loop_run), ("tran", tran_run / "fast_rise"), ("swing", tran_run / "fast_rise")):
        status, figures, errors = measure(kind, folder, SYSTEM_PYTHON)
        assert status == 0, errors
        assert figures == measure(kind, folder)[1]


# the tran bench's input against the limits

def spice_number(token):
    """A SPICE number with its scale suffix, as the float nearest its decimal value."""
    match = SPICE_NUMBER.fullmatch(token)
    assert match, f"{token!r} is not a SPICE number"
    return float(Decimal(match.group(1)).scaleb(EXPONENTS.get((match.group(2) or "").lower(), 0)))


def test_tran_bench_input_keeps_to_the_step_end_and_ramp_start():
    sources = re.findall(r"\bpwl\s*\(([^)]*)\)", TRAN_BENCH.read_text(), flags=re.IGNORECASE)
    assert len(sources) == 1, sources
    fields = sources[0].split()
    assert len(fields) % 2 == 0, fields
    times = [spice_number(field) for field in fields[0::2]]
    levels = [None if field.startswith("{") else spice_number(field) for field in fields[1::2]]
    print(f"{TRAN_BENCH.name} corners: {list(zip(times, fields[1::2]))}", flush=True)

    # the step's corners at its two levels, back low before STEP_END_S
    high = max(k for k, level in enumerate(levels) if level == STEP_HIGH_V)
    assert set(levels[:high + 1]) == {STEP_LOW_V, STEP_HIGH_V}
    assert levels[high + 1] == STEP_LOW_V
    assert times[high + 1] < STEP_END_S

    # held low until STEP_END_S
    leave = next(k for k in range(high + 1, len(levels)) if levels[k] != STEP_LOW_V)
    assert times[leave - 1] >= STEP_END_S

    # the last segment is the ramp, from a hold that ends at RAMP_START_S
    assert times[-2] == RAMP_START_S
    assert levels[-3] == levels[-2]


# program failures

def tran_text(rows):
    """tran.txt of (time, v(out), v(inp)) rows, in wrdata's default layout."""
    return "".join(f" {time:.8e}  {vout:.8e}  {time:.8e}  {vin:.8e} \n" for time, vout, vin in rows)


# a step of 1 V/us up and down, and a ramp that tracks within 10 mV from 0.2 to 1.55 V
STEP = [(0.0, 0.4, 0.4), (1e-6, 1.4, 1.4), (2e-6, 0.4, 0.4)]
RAMP = [(30e-6 + k * 10e-6, given + error, given)
        for k, (given, error) in enumerate(zip(VIN, [0.05, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.05]))]


def test_program_fails_on_a_missing_folder(tmp_path):
    status, figures, errors = measure("ac", tmp_path / "none")
    assert status == 1
    assert figures == {}
    assert "none/ac.txt: no such file" in errors


@pytest.mark.parametrize("kind, name, text, words", [
    ("ac", "ac.txt", " 1 80 1 -1 \n 10 garbled 10 -5 \n", "'garbled' is not a number"),
    ("tran", "tran.txt", "", "empty file"),
    ("tran", "tran.txt", " 0 0.4 0 0.4 \n 1e-6 garbled 1e-6 0.4 \n", "'garbled' is not a number"),
    ("swing", "tran.txt", " 0 0.4 \n 1e-6 0.4 \n",
     "line 1 has 2 fields, not 4 (or 3 with one scale) for v(out), v(inp)"),
    ("swing", "tran.txt", " 0 0.4 0.4 \n 1e-6 0.4 1e-6 0.4 \n", "line 2 has 4 fields, not 3"),
    ("swing", "tran.txt", " 0 0.4 0 0.4 \n 1e-6 0.4 2e-6 0.4 \n", "the scale of v(inp) is 2e-6, not 1e-6"),
    ("tran", "tran.txt", tran_text([*STEP, *RAMP[:2], (45e-6, 1.0, 1.0), (44e-6, 1.0, 1.0)]),
     "times must rise, but 4.4e-05 follows 4.5e-05"),
    ("swing", "tran.txt", tran_text([*STEP, (30e-6, 0.02, 0.0), (40e-6, 0.911, 0.9), (50e-6, 1.82, 1.8)]),
     "point nearest the centre"),
])
def test_program_fails_on_bad_input(tmp_path, kind, name, text, words):
    write(tmp_path, text, name)
    status, figures, errors = measure(kind, tmp_path)
    assert status == 1
    assert figures == {}
    assert words in errors


@pytest.mark.parametrize("kind", ["tran", "swing"])
def test_program_needs_the_run_past_the_ramp_start(tmp_path, kind):
    write(tmp_path, tran_text([*STEP, (30e-6, 0.0, 0.0)]), "tran.txt")
    status, figures, errors = measure(kind, tmp_path)
    assert status == 1
    assert figures == {}
    assert "the run ends at 3e-05 s and does not reach past the ramp's start at 3e-05 s" in errors


def test_program_takes_a_run_just_past_the_ramp_start(tmp_path):
    write(tmp_path, tran_text([*STEP, (30.001e-6, 0.0, 0.0)]), "tran.txt")
    status, figures, errors = measure("tran", tmp_path)
    assert status == 0, errors
    assert figures == pytest.approx({"slew_v_us": 1.0, "slew_rise_v_us": 1.0, "slew_fall_v_us": 1.0})


@pytest.mark.parametrize("third, refused", [(24e-6, False), (24.001e-6, True)])
def test_program_needs_three_step_samples_up_to_the_step_end(tmp_path, third, refused):
    # the fall ends with the third sample, so the step holds three samples or two
    write(tmp_path, tran_text([*STEP[:2], (third, 0.4, 0.4), *RAMP]), "tran.txt")
    status, figures, errors = measure("tran", tmp_path)
    if refused:
        assert status == 1
        assert "the step up to 2.4e-05 s holds 2 samples, too few for a rise and a fall" in errors
    else:
        assert status == 0, errors
        assert figures == pytest.approx({"slew_v_us": 1 / 23, "slew_rise_v_us": 1.0, "slew_fall_v_us": 1 / 23})


@pytest.mark.parametrize("hold, refused", [(29e-6, False), (31e-6, True)])
def test_program_needs_the_ramp_input_to_rise(tmp_path, hold, refused):
    # a sample at 0 V, as at the ramp's start, is a hold before the ramp or a flat step in it
    write(tmp_path, tran_text(sorted([*STEP, *RAMP, (hold, 0.05, 0.0)])), "tran.txt")
    status, figures, errors = measure("swing", tmp_path)
    if refused:
        assert status == 1
        assert "the ramp's input must rise, but it is 0 V at 3.1e-05 s after 0 V at 3e-05 s" in errors
    else:
        assert status == 0, errors
        assert figures == pytest.approx({"swing_v": 1.35, "swing_low_v": 0.2, "swing_high_v": 1.55}, abs=1e-9)


def test_program_refuses_an_unknown_kind(tmp_path):
    status, figures, errors = measure("noise", tmp_path)
    assert status == 2
    assert "invalid choice" in errors


def test_program_reads_the_run_folder_from_the_environment(tran_run):
    # both kinds of the tran bench, from $SIGNOFF_DIR, as its post script runs them
    environment = {**os.environ, "SIGNOFF_DIR": str(tran_run / "fast_rise")}
    result = subprocess.run([sys.executable, "-m", "surebridge.measure.ota", "tran", "swing"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    print(result.stdout, result.stderr, flush=True)
    assert result.returncode == 0, result.stderr
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == \
        ["slew_v_us", "slew_rise_v_us", "slew_fall_v_us", "swing_v", "swing_low_v", "swing_high_v"]

    # a further kind whose file the folder lacks fails the whole run
    result = subprocess.run([sys.executable, "-m", "surebridge.measure.ota", "tran", "swing", "ac"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "ac.txt: no such file" in result.stderr


def test_program_without_a_folder_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "surebridge.measure.ota", "ac"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "no run folder" in result.stderr


# pairs turning off along the follower's ramp

SWEEP = [0.0, 0.2, 0.4, 0.6, 0.8, 1.0]


@pytest.mark.parametrize("current, side, expected", [
    ([1.0, 1.0, 0.5, 0.1, 0.05, 0.0], "low", 0.6),
    ([1.0, 1.0, 0.5, 0.09, 0.05, 0.0], "low", 0.4 + 0.2 * 0.4 / 0.41),
    ([0.0, 0.0, 0.3, 0.6, 1.0, 1.0], "high", 0.4 - 0.2 * 0.2 / 0.3),
    ([0.0, 0.1, 0.3, 0.6, 1.0, 1.0], "high", 0.2),
])
def test_turn_off_interpolates_from_the_on_side(current, side, expected):
    # exactly on the threshold still counts as on
    found = turn_off(SWEEP, current, 0.1, side)
    print(f"{side}: {found:.6f} V", flush=True)
    assert found == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("current, side, words", [
    ([0.05, 1.0, 1.0, 1.0, 1.0, 1.0], "low", "under the threshold"),
    ([1.0, 1.0, 1.0, 1.0, 1.0, 1.0], "high", "stays at or above"),
    ([1.0, 1.0, 1.0, 1.0, 1.0, 1.0], "middle", "low or high"),
    ([1.0, 1.0, math.nan, 1.0, 1.0, 1.0], "low", "finite"),
])
def test_turn_off_refuses(current, side, words):
    with pytest.raises(MeasureError, match=words):
        turn_off(SWEEP, current, 0.1, side)


def test_follower_figures_of_a_known_run(tmp_path):
    # the p pair fades out from 1 uA at 0.6 V to 0 at 1.0 V, the n pair comes
    # in from 0 at 0.5 V to 2 uA at 0.9 V; the output tracks from 0 V to 1.5 V
    times = [0.0, 10e-6] + [10e-6 + k * 1e-6 for k in range(1, 181)]
    vin = [0.0, 0.0] + [k * 0.01 for k in range(1, 181)]
    rows = []
    for time, given in zip(times, vin):
        error = 0.0 if given <= 1.5 else 0.02
        p_pair = 1.0 if given <= 0.6 else max(0.0, 1.0 - (given - 0.6) / 0.4)
        n_pair = 0.0 if given <= 0.5 else min(2.0, (given - 0.5) / 0.4 * 2)
        rows.append(f" {time:.6e} {given + error:.9e} {time:.6e} {given:.9e} {time:.6e} {n_pair:.9e} "
                    f"{time:.6e} {p_pair:.9e}")
    (tmp_path / "follower.txt").write_text("\n".join(rows) + "\n")
    status, figures, errors = measure("follower", tmp_path)
    assert status == 0, errors
    # n pair: 0.1 uA at 0.52 V; p pair: 0.1 uA at 0.96 V
    assert figures["n_off_v"] == pytest.approx(0.52, abs=1e-6)
    assert figures["p_off_v"] == pytest.approx(0.96, abs=1e-6)
    assert figures["follow_low_v"] == pytest.approx(0.0, abs=1e-9)
    assert 1.5 < figures["follow_high_v"] < 1.51
    assert figures["err_centre_mv"] == pytest.approx(0.0, abs=1e-6)


# loop gain through the probe

def amplifier_gain(freq, gain, pole_low, pole_high):
    """Amplifier gain A of measure_loop_probe.sp, whose loop gain is A rin / (rin + rout)."""
    loaded = gain / ((1 + 1j * freq / pole_low) * (1 + 1j * freq / pole_high))
    return loaded * (PROBE_RIN + PROBE_ROUT) / PROBE_RIN


def test_probe_injections_of_a_loaded_loop(loop_run):
    # Tv = A + r and Ti = (A + 1) / r with r = rout / rin, as the deck's header derives
    columns = read_wrdata(loop_run / "probe.txt", ["v_fb", "v_out", "i_fb"], complex_vectors={"v_fb", "v_out", "i_fb"})
    ratio = PROBE_ROUT / PROBE_RIN
    for freq, forward, back, current in zip(columns["scale"], columns["v_fb"], columns["v_out"], columns["i_fb"]):
        gain = amplifier_gain(freq, 1e4, 100, 2e6)
        assert forward - back == pytest.approx(1, abs=1e-6)
        assert -back / forward == pytest.approx(gain + ratio, rel=1e-5)
        assert (1 - current) / current == pytest.approx((gain + 1) / ratio, rel=1e-5)
    print(f"{len(columns['scale'])} points from {columns['scale'][0]:g} to {columns['scale'][-1]:g} Hz", flush=True)


def test_probe_loop_of_a_loaded_two_pole(loop_run):
    unity, margin = two_pole(1e4, 100, 2e6)
    columns = read_wrdata(loop_run / "probe.txt", ["v_fb", "v_out", "i_fb"], complex_vectors={"v_fb", "v_out", "i_fb"})
    freq = columns["scale"]

    # both injections
    gain, found_unity, found_margin = probed_loop(freq, columns["v_fb"], columns["v_out"], columns["i_fb"])
    print(f"probe: unity {found_unity:.6g} Hz, margin {found_margin:.4f} deg; "
          f"analytic {unity:.6g} Hz, {margin:.4f} deg", flush=True)
    assert gain == pytest.approx(80, abs=1e-3)
    assert found_unity == pytest.approx(unity, rel=1e-4)
    assert found_margin == pytest.approx(margin, abs=0.01)

    # voltage injection alone
    # Tv = T (1 + r) + r has a zero that lifts the margin
    voltage_ratio = [-back / forward for forward, back in zip(columns["v_fb"], columns["v_out"])]
    _, voltage_unity, voltage_margin = open_loop(freq, [20 * math.log10(abs(value)) for value in voltage_ratio],
                                                 [math.degrees(cmath.phase(value)) for value in voltage_ratio])
    print(f"voltage injection alone: unity {voltage_unity:.6g} Hz, margin {voltage_margin:.4f} deg", flush=True)
    assert voltage_unity > 1.2 * unity
    assert voltage_margin > margin + 15

    # current injection alone
    # Ti is about T (1 + 1 / r), three times T here
    current_ratio = [(1 - current) / current for current in columns["i_fb"]]
    assert 20 * math.log10(abs(current_ratio[0])) == pytest.approx(80 + 20 * math.log10(3), abs=1e-3)


def test_every_layout_of_the_probe_reads_alike(loop_run):
    # one scale and a names row, which names each complex vector twice
    vectors = ["v_fb", "v_out", "i_fb"]
    named = read_wrdata(loop_run / "probe_named.txt", vectors, complex_vectors=set(vectors))
    assert named == read_wrdata(loop_run / "probe.txt", vectors, complex_vectors=set(vectors))
    assert (loop_run / "probe_named.txt").read_text().split()[:7] == \
        ["frequency", "v_fb", "v_fb", "v_out", "v_out", "i_fb", "i_fb"]


@pytest.mark.parametrize("case", list(LOOP_CASES))
def test_ac_figures_just_past_the_row_limits(loop_run, case):
    gain, pole_low, pole_high = LOOP_CASES[case]
    unity, margin = two_pole(gain, pole_low, pole_high)
    status, figures, errors = measure("ac", loop_run / case)
    print(f"analytic: unity {unity / 1e6:.6g} MHz, margin {margin:.4f} deg", flush=True)
    assert status == 0, errors
    assert list(figures) == AC_FIGURES

    # on the named side of the limit
    if case == "pm_above":
        assert margin > 60.4 and figures["pm_deg"] > 60
    elif case == "pm_below":
        assert margin < 59.6 and figures["pm_deg"] < 60
    else:
        assert unity < 0.995e6 and figures["gbw_mhz"] < 1.0 and figures["pm_deg"] > 60

    for suffix in ("", "_inp", "_inn"):
        assert figures[f"gbw{suffix}_mhz"] == pytest.approx(unity / 1e6, rel=0.005)
        assert figures[f"pm{suffix}_deg"] == pytest.approx(margin, abs=0.2)
    assert figures["loop_db"] == pytest.approx(20 * math.log10(gain), abs=1e-3)
    assert figures["overshoot_pct"] == pytest.approx(closed_loop_overshoot(gain, pole_low, pole_high), abs=0.5)


def probe_vectors(loop, ratio=PROBE_ROUT / PROBE_RIN):
    """v_fb, v_out and i_fb of loop gains T read through the probe, the
    amplifier's output resistance being ratio times its input resistance."""
    v_fb, v_out, i_fb = [], [], []
    for value in loop:
        gain = value * (1 + ratio)
        forward = 1 / (1 + gain + ratio)
        v_fb.append(forward)
        v_out.append(forward - 1)
        i_fb.append(1 / (1 + (gain + 1) / ratio))
    return v_fb, v_out, i_fb


def probe_text(freq, loop):
    """probe.txt of loop gains T, in wrdata's default layout."""
    rows = []
    for point, *values in zip(freq, *probe_vectors(loop)):
        rows.append("".join(f" {point:.10e}  {value.real:.10e}  {value.imag:.10e} " for value in values))
    return "\n".join(rows) + "\n"


def test_probe_vectors_give_back_the_loop():
    loop = [1e4 / ((1 + 1j * f / 100) * (1 + 1j * f / 2e6)) for f in (1, 1e3, 1e6, 1e9)]
    found = loop_gain([1, 1e3, 1e6, 1e9], *probe_vectors(loop))
    print(f"loop {loop}, from the probe {found}", flush=True)
    assert found == pytest.approx(loop, rel=1e-9)


@pytest.mark.parametrize("phase, margin", [
    ([0, -60, -90, -170, -180], 180 - 0.8 * 60),
    ([0, -150, -100, -110, -120], 180 - 0.8 * 150),
], ids=["first_better", "first_worse"])
def test_probe_loop_takes_the_first_of_two_crossings(tmp_path, phase, margin):
    # 20 -> -5 dB over a decade crosses at 10^0.8 Hz; 5 -> -10 dB crosses again later
    freq = [1, 10, 100, 1000, 1e4]
    loop = [10 ** (gain / 20) * cmath.exp(1j * math.radians(angle))
            for gain, angle in zip([20, -5, 5, -10, -20], phase)]
    write_ac_folder(tmp_path, probe=probe_text(freq, loop))
    status, figures, errors = measure("ac", tmp_path)
    assert status == 0, errors
    assert figures["gbw_mhz"] == pytest.approx(10 ** 0.8 / 1e6, rel=1e-5)
    assert figures["pm_deg"] == pytest.approx(margin, abs=1e-4)
    assert figures["loop_db"] == pytest.approx(20, abs=1e-5)

    # open loops cross once
    unity, _ = two_pole(1e4, 100, 2e6)
    assert figures["gbw_inp_mhz"] == figures["gbw_inn_mhz"] == pytest.approx(unity / 1e6, rel=1e-3)


@pytest.mark.parametrize("freq, v_fb, v_out, i_fb, words", [
    ([1, 10], [1, 1], [-2, -2], [0.5], "2 frequencies but 1 values of i_fb"),
    ([1, 10], [1], [-2, -2], [0.5, 0.5], "2 frequencies but 1 values of v_fb"),
    ([1, 10], [1, complex(math.nan, 0)], [-2, -2], [0.5, 0.5], "v_fb is (nan+0j) at 10 Hz, not a finite number"),
    ([1, 10], [1, 1], [-2, complex(0, math.inf)], [0.5, 0.5], "v_out is infj at 10 Hz"),
    ([1, 10], [1, 0], [-2, -1], [0.5, 0.5], "v_fb is zero at 10 Hz"),
    ([1, 10], [1, 1], [-2, -2], [0.5, 0], "i_fb is zero at 10 Hz"),
    ([1, 10], [1, 1e-320], [-2, -1], [0.5, 0.5], "ratios at 10 Hz are not finite"),
    ([1, 10], [1, 1], [-2, 3], [0.5, 0.5], "Tv + Ti + 2 is zero at 10 Hz"),
])
def test_loop_gain_refuses(freq, v_fb, v_out, i_fb, words):
    with pytest.raises(MeasureError, match=re.escape(words)) as refused:
        loop_gain(freq, v_fb, v_out, i_fb)
    print(refused.value, flush=True)


def test_probed_loop_refuses_a_zero_loop_gain():
    # Tv = Ti = 9 give T = 4, and Tv = Ti = 1 give T = 0
    assert loop_gain([1], [0.1], [-0.9], [0.1]) == pytest.approx([4])
    with pytest.raises(MeasureError, match="the loop gain is zero at 10 Hz") as refused:
        probed_loop([1, 10], [0.1, 0.5], [-0.9, -0.5], [0.1, 0.5])
    print(refused.value, flush=True)


# overshoot of the follower step

def second_order(damping, times, start=SMALL_STEP_S, natural=2 * math.pi * 1e6):
    """Unit step response at times of a second-order system stepped at start,
    from its poles s1 and s2: 1 + (s2 exp(s1 t) - s1 exp(s2 t)) / (s1 - s2)."""
    root = cmath.sqrt(damping ** 2 - 1)
    first, second = natural * (-damping + root), natural * (-damping - root)
    values = []
    for time in times:
        t = max(0.0, time - start)
        values.append((1 + (second * cmath.exp(first * t) - first * cmath.exp(second * t)) / (first - second)).real)
    return values


def step_run(damping, end=10e-6, gain=1.0, natural=2 * math.pi * 1e6, size=0.01):
    """Times, input and output of a follower stepped from 0.9 V by size
    at 1 us with a 10 ns edge, sampled every 2 ns."""
    times = [k * 2e-9 for k in range(round(end / 2e-9) + 1)]
    vin = [0.9 + size * min(1.0, max(0.0, (time - SMALL_STEP_S) / 10e-9)) for time in times]
    vout = [0.9 + size * gain * value for value in second_order(damping, times, natural=natural)]
    return times, vin, vout


def step_text(times, vin, vout):
    """step.txt of v(out) and v(inp), in wrdata's default layout."""
    return "".join(f" {time:.8e}  {output:.10e}  {time:.8e}  {given:.10e} \n"
                   for time, given, output in zip(times, vin, vout))


@pytest.mark.parametrize("damping, gain, size, expected", [
    (0.5, 1.0, 0.01, 16.3033), (1 / math.sqrt(2), 1.0, 0.01, 4.3214), (2.0, 1.0, 0.01, 0.0),
    (0.5, 0.9, 0.01, 16.3033), (0.5, 1.0, -0.01, 16.3033), (2.0, 1.0, -0.01, 0.0),
], ids=["zeta_0.5", "zeta_0.707", "overdamped", "output_0.9", "falling", "falling_overdamped"])
def test_overshoot_of_a_second_order_step(damping, gain, size, expected):
    # analytic overshoot
    assert expected == pytest.approx(100 * math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))
                                     if damping < 1 else 0.0, abs=1e-4)
    found = overshoot(*step_run(damping, gain=gain, size=size))
    print(f"zeta {damping:.4f}, gain {gain}, step {size * 1e3:g} mV: overshoot {found:.4f} %, "
          f"expected {expected} %", flush=True)
    assert found == pytest.approx(expected, abs=0.5)
    assert found == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("run, words", [
    (step_run(0.05), "has not settled"),
    (step_run(0.5, end=0.9e-6), "the run ends at 9e-07 s and does not reach past the step at 1e-06 s"),
    (step_run(0.5, end=1.08e-6), "the run's last 10 % starts at 9.72e-07 s, not after the step at 1e-06 s"),
    (step_run(0.5, gain=0.5), "moves by 5 mV on a 10 mV step, not within 20 % of it: it does not follow"),
    (step_run(0.5, gain=0.0), "moves by 0 mV on a 10 mV step"),
    (step_run(0.5, natural=2 * math.pi * 1e4), "has not settled"),
])
def test_overshoot_refuses(run, words):
    with pytest.raises(MeasureError, match=re.escape(words)) as refused:
        overshoot(*run)
    print(refused.value, flush=True)


def test_overshoot_refuses_an_input_that_does_not_step_and_falling_time():
    times, vin, vout = step_run(0.5)
    with pytest.raises(MeasureError, match="the input ends at the level it starts from, 0.9 V"):
        overshoot(times, [0.9] * len(times), vout)
    times[2], times[3] = times[3], times[2]
    with pytest.raises(MeasureError, match="times must rise"):
        overshoot(times, vin, vout)
    with pytest.raises(MeasureError, match="not before the step"):
        overshoot([1e-6, 5e-6, 10e-6], [0.9, 0.91, 0.91], [0.9, 0.91, 0.91])


def flat_step(change, spread):
    """A 10 mV input step at 1 us whose output moves by change at once and
    wobbles by spread after 9 us, sampled every 0.1 us.

    The sample at 9 us, on the edge of the run's last tenth, does not
    wobble, and the ten after it take turns above and below, so the tail's
    mean is the level after the step whether it takes that sample or not.
    """
    times = [k * 0.1e-6 for k in range(101)]
    vin = [0.9 if time < SMALL_STEP_S else 0.91 for time in times]
    vout = []
    for k, time in enumerate(times):
        wobble = 0.0 if k <= 90 else (spread / 2 if k % 2 else -spread / 2)
        vout.append(0.9 if time < SMALL_STEP_S else 0.9 + change + wobble)
    return times, vin, vout


@pytest.mark.parametrize("change, spread, refused", [
    (0.0119, 0.0, False), (0.0121, 0.0, True), (0.0081, 0.0, False), (0.0079, 0.0, True),
    (0.01, 0.00019, False), (0.01, 0.00021, True),
])
def test_overshoot_follow_and_settle_limits(change, spread, refused):
    # 20 % of the 10 mV step is 2 mV, 2 % of it 0.2 mV
    run = flat_step(change, spread)
    if refused:
        with pytest.raises(MeasureError, match="does not follow" if spread == 0 else "has not settled"):
            overshoot(*run)
    else:
        found = overshoot(*run)
        print(f"change {change * 1e3:g} mV, spread {spread * 1e3:g} mV: overshoot {found:.4f} %", flush=True)
        # the peak is the upper wobble, half a spread over the final level
        assert found == pytest.approx(spread / 2 / change * 100, abs=1e-6)


# the ac bench's program failures

def loop_text(freq, gain, pole_low, pole_high, negate=False):
    """ac.txt or inn.txt of a two-pole loop, in wrdata's default layout."""
    rows = []
    for point in freq:
        value = gain / ((1 + 1j * point / pole_low) * (1 + 1j * point / pole_high))
        rows.append(f" {point:.10e}  {20 * math.log10(abs(value)):.10e}  {point:.10e}  "
                    f"{math.degrees(cmath.phase(value)):.10e} ")
    return "\n".join(rows) + "\n"


def write_ac_folder(folder, probe=None, step=None):
    """The ac bench's four files: measure_two_pole.sp's loop for every loop,
    unless probe is given, and a step of damping 0.5 unless step is."""
    freq = [10 ** (k / 20) for k in range(181)]
    write(folder, loop_text(freq, 1e4, 100, 2e6), "ac.txt")
    write(folder, loop_text(freq, 1e4, 100, 2e6), "inn.txt")
    loop = [1e4 / ((1 + 1j * point / 100) * (1 + 1j * point / 2e6)) for point in freq]
    write(folder, probe or probe_text(freq, loop), "probe.txt")
    write(folder, step or step_text(*step_run(0.5)), "step.txt")
    return folder


def test_program_takes_a_written_ac_folder(tmp_path):
    unity, margin = two_pole(1e4, 100, 2e6)
    write_ac_folder(tmp_path)
    status, figures, errors = measure("ac", tmp_path)
    assert status == 0, errors
    assert list(figures) == AC_FIGURES
    for suffix in ("", "_inp", "_inn"):
        assert figures[f"gbw{suffix}_mhz"] == pytest.approx(unity / 1e6, rel=1e-3)
        assert figures[f"pm{suffix}_deg"] == pytest.approx(margin, abs=0.05)
    assert figures["overshoot_pct"] == pytest.approx(16.3033, abs=0.01)

    # on the system Python
    assert SYSTEM_PYTHON.exists(), f"{SYSTEM_PYTHON} is missing"
    assert measure("ac", tmp_path, SYSTEM_PYTHON) == (status, figures, errors)


def probe_lines(folder):
    return (folder / "probe.txt").read_text().splitlines()


def garble(folder):
    lines = probe_lines(folder)
    lines[1] = lines[1].replace(lines[1].split()[4], "garbled", 1)
    return "\n".join(lines) + "\n"


def drop_column(folder):
    lines = probe_lines(folder)
    lines[1] = " ".join(lines[1].split()[:-1])
    return "\n".join(lines) + "\n"


def rename(folder):
    names = " frequency v_out v_out frequency v_fb v_fb frequency i_fb i_fb"
    return names + "\n" + "\n".join(probe_lines(folder)) + "\n"


def zero_current(folder):
    lines = []
    for line in probe_lines(folder):
        fields = line.split()
        lines.append(" ".join(fields[:7] + ["0.0", "0.0"]))
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("change, words", [
    (None, "probe.txt: no such file"),
    (garble, "probe.txt: line 2: 'garbled' is not a number"),
    (drop_column, "probe.txt: line 2 has 8 fields, not 9"),
    (rename, "does not name v_fb, v_out, i_fb in that order"),
    (zero_current, "probe.txt: i_fb is zero at 1 Hz"),
], ids=["missing", "garbled", "missing_column", "other_order", "zero_current"])
def test_program_fails_on_a_bad_probe(tmp_path, change, words):
    write_ac_folder(tmp_path)
    if change is None:
        (tmp_path / "probe.txt").unlink()
    else:
        write(tmp_path, change(tmp_path), "probe.txt")
    status, figures, errors = measure("ac", tmp_path)
    assert status == 1
    assert figures == {}
    assert words in errors


@pytest.mark.parametrize("name, text, words", [
    ("inn.txt", None, "inn.txt: no such file"),
    ("step.txt", None, "step.txt: no such file"),
    ("inn.txt", " 1 80 1 -1 \n 10 79 10 \n", "inn.txt: line 2 has 3 fields, not 4"),
    ("inn.txt", " 1 -1 1 -1 \n 10 -2 10 -5 \n", "inn.txt: the gain is already -1 dB at the first point"),
    ("step.txt", step_text(*step_run(0.5, gain=0.5)), "step.txt: the output moves by 5 mV"),
    ("step.txt", step_text(*step_run(0.05)), "step.txt: the output spreads over"),
], ids=["missing_inn", "missing_step", "short_inn_line", "inn_below_0_db", "step_not_followed",
        "step_not_settled"])
def test_program_fails_on_a_bad_inn_or_step(tmp_path, name, text, words):
    write_ac_folder(tmp_path)
    if text is None:
        (tmp_path / name).unlink()
    else:
        write(tmp_path, text, name)
    status, figures, errors = measure("ac", tmp_path)
    assert status == 1
    assert figures == {}
    assert words in errors
