"""Two-stage OTA bench figures"""

import argparse
import bisect
import cmath
import math
import os
import re
import sys
from pathlib import Path

# files each kind reads, with their vectors in wrdata order and the complex ones among them
RUNS = {
    "ac": (("ac.txt", ("loop_db", "loop_deg"), ()),
           ("inn.txt", ("inn_db", "inn_deg"), ()),
           ("probe.txt", ("v_fb", "v_out", "i_fb"), ("v_fb", "v_out", "i_fb")),
           ("step.txt", ("v(out)", "v(inp)"), ())),
    "loop": (("probe.txt", ("v_fb", "v_out", "i_fb"), ("v_fb", "v_out", "i_fb")),),
    "tran": (("tran.txt", ("v(out)", "v(inp)"), ()),),
    "swing": (("tran.txt", ("v(out)", "v(inp)"), ()),),
    "follower": (("follower.txt", ("v(out)", "v(inp)", "n_pair_ua", "p_pair_ua"), ()),),
}

# tran bench: steps end, slow ramp starts
STEP_END_S = 24e-6
RAMP_START_S = 30e-6

# ac bench's 10 mV follower step: its time, the run's tail that gives the final
# level, and the output's limits on following the input and on settling
SMALL_STEP_S = 1e-6
TAIL_FRACTION = 0.1
FOLLOW_TOLERANCE = 0.2
SETTLED_FRACTION = 0.02

# follower study: ramp start, and a pair is off under a tenth of its 1 uA tail
FOLLOWER_START_S = 10e-6
PAIR_OFF_UA = 0.1

# follower step and tracking limits
STEP_LOW_V = 0.4
STEP_HIGH_V = 1.4
EDGE_FRACTION = 0.1
TRACK_LIMIT_V = 0.010
TRACK_CENTRE_V = 0.9
RAIL_V = 1e-3

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
NON_FINITE = ("nan", "inf", "infinity")


class MeasureError(ValueError):
    """An input that cannot give the asked figure."""


def number(token, where):
    """One field as a finite float."""
    if NUMBER.fullmatch(token):
        value = float(token)
    elif token.lstrip("+-").lower() in NON_FINITE:
        value = math.nan
    else:
        raise MeasureError(f"{where}: {token!r} is not a number")
    if not math.isfinite(value):
        raise MeasureError(f"{where}: {token!r} is not a finite number")
    return value


def is_names_row(fields):
    return not NUMBER.fullmatch(fields[0]) and fields[0].lstrip("+-").lower() not in NON_FINITE


def read_wrdata(path, vectors, complex_vectors=()):
    """Named columns of an ngspice wrdata file.

    ngspice 45 writes one row a point. By default every vector brings its own
    copy of the scale: a real vector takes two columns, scale and value, and a
    complex one three, scale, real and imaginary part, so `wrdata f a b` of
    two real vectors gives "scale a scale b". With `set wr_singlescale` the
    scale is written once, first: "scale a b". With `set wr_vecnames` a first
    row names each column, the scale as "frequency", "time" or "v-sweep" and a
    complex vector twice.

    The benches set neither option, and this reader takes both layouts, told
    apart by the count of fields (they agree for a single vector), so that a
    .spiceinit that sets wr_singlescale does not shift the columns. Setting
    wr_vecnames is worth it: a names row, where there is one, must name the
    vectors asked for, in order, which catches a deck that writes them in
    another order. Every copy of the scale must equal the first.

    Returns a dict of lists: "scale", then each vector by name, a complex
    vector as complex numbers.
    """
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None
    if not text.strip():
        raise MeasureError(f"{path}: empty file")
    rows = [line.split() for line in text.splitlines()]

    # take a names row off the top
    names = rows.pop(0) if rows[0] and is_names_row(rows[0]) else None
    if not rows:
        raise MeasureError(f"{path}: no data rows")

    # tell the layout from the first row's width
    widths = [3 if name in complex_vectors else 2 for name in vectors]
    separate = sum(widths)
    single = 1 + sum(width - 1 for width in widths)
    width = len(rows[0])
    if width not in (separate, single):
        raise MeasureError(f"{path}: line {2 if names else 1} has {width} fields, not {separate} "
                           f"(or {single} with one scale) for {', '.join(vectors)}")
    starts = []
    column = 0
    for size in widths:
        if width == separate:
            starts.append((column, column + 1))
            column += size
        else:
            starts.append((0, column + 1))
            column += size - 1

    # check the names row against the vectors asked for
    if names is not None:
        if len(names) != width:
            raise MeasureError(f"{path}: the names row has {len(names)} fields, the data {width}")
        scales = {names[scale].lower() for scale, _ in starts}
        found = [names[first] for _, first in starts]
        if len(scales) != 1 or [name.lower() for name in found] != [name.lower() for name in vectors]:
            raise MeasureError(f"{path}: the names row {' '.join(names)!r} does not name "
                               f"{', '.join(vectors)} in that order over one scale")

    # parse every row
    columns = {"scale": [], **{name: [] for name in vectors}}
    first_line = 2 if names else 1
    for offset, fields in enumerate(rows):
        where = f"{path}: line {first_line + offset}"
        if len(fields) != width:
            raise MeasureError(f"{where} has {len(fields)} fields, not {width}")
        values = [number(field, where) for field in fields]
        columns["scale"].append(values[0])
        for name, (scale, first) in zip(vectors, starts):
            if values[scale] != values[0]:
                raise MeasureError(f"{where}: the scale of {name} is {fields[scale]}, not {fields[0]}")
            if name in complex_vectors:
                columns[name].append(complex(values[first], values[first + 1]))
            else:
                columns[name].append(values[first])
    return columns


def check_sweep(scale, columns, what):
    """Refuse a sweep that is short, ragged, not finite or not rising."""
    if len(scale) < 2:
        raise MeasureError(f"a sweep needs at least two points, not {len(scale)}")
    for column in columns:
        if len(column) != len(scale):
            raise MeasureError(f"{len(scale)} {what} but a column of {len(column)} values")
    for column in (scale, *columns):
        if not all(math.isfinite(value) for value in column):
            raise MeasureError("the sweep holds a value that is not a finite number")
    for k in range(1, len(scale)):
        if not scale[k] > scale[k - 1]:
            raise MeasureError(f"{what} must rise, but {scale[k]:g} follows {scale[k - 1]:g}")


def unwrapped(phase_deg):
    """Phase made continuous, starting within (-180, 180] degrees."""
    first = phase_deg[0] - 360 * math.ceil((phase_deg[0] - 180) / 360)
    phase = [first]
    for k in range(1, len(phase_deg)):
        step = phase_deg[k] - phase_deg[k - 1]
        phase.append(phase[-1] + step - 360 * round(step / 360))
    return phase


def open_loop(freq, gain_db, phase_deg):
    """DC gain in dB, unity-gain frequency in Hz and phase margin in degrees.

    The gain is taken at the lowest frequency. The unity-gain frequency is the
    first fall through 0 dB, interpolated in log f, and the margin is 180 plus
    the unwrapped phase there, interpolated alike. The phase must start within
    90 degrees of zero: a loop read from the inverting side, or a sweep that
    starts past the first two poles, would give a margin off by 180 degrees.
    """
    check_sweep(freq, [gain_db, phase_deg], "frequencies")
    if not freq[0] > 0:
        raise MeasureError(f"frequencies must be positive, not {freq[0]:g}")
    if gain_db[0] < 0:
        raise MeasureError(f"the gain is already {gain_db[0]:g} dB at the first point, {freq[0]:g} Hz")
    phase = unwrapped(phase_deg)
    if abs(phase[0]) >= 90:
        raise MeasureError(f"the phase at {freq[0]:g} Hz is {phase[0]:g} deg, not within 90 deg of zero")

    for k in range(len(freq) - 1):
        if gain_db[k] >= 0 > gain_db[k + 1]:
            fraction = gain_db[k] / (gain_db[k] - gain_db[k + 1])
            unity = math.exp(math.log(freq[k]) + fraction * math.log(freq[k + 1] / freq[k]))
            margin = 180 + phase[k] + fraction * (phase[k + 1] - phase[k])
            return gain_db[0], unity, margin
    raise MeasureError(f"the gain never falls through 0 dB up to {freq[-1]:g} Hz, "
                       f"where it is {gain_db[-1]:g} dB")


def loop_gain(freq, v_fb, v_out, i_fb):
    """Loop gain at each frequency of a loop broken by a series voltage
    source and a shunt current source, by Middlebrook's general formula.

    v_fb and v_out are the forward and return sides' voltages with 1 V
    injected between them; i_fb is the current into the forward side with
    1 A injected into the node. The voltage ratio Tv = -v_out / v_fb and the
    current ratio Ti = -i_ret / i_fb, where i_ret = i_fb - 1 comes from the
    return side, each hold the loop gain T loaded by the other side's
    impedance; T = (Tv Ti - 1) / (Tv + Ti + 2) takes both loadings out.
    """
    # same sweep, finite values
    for name, column in (("v_fb", v_fb), ("v_out", v_out), ("i_fb", i_fb)):
        if len(column) != len(freq):
            raise MeasureError(f"{len(freq)} frequencies but {len(column)} values of {name}")
        for point, value in zip(freq, column):
            if not cmath.isfinite(value):
                raise MeasureError(f"{name} is {value} at {point:g} Hz, not a finite number")

    # both ratios, then T
    loop = []
    for point, forward, back, current in zip(freq, v_fb, v_out, i_fb):
        if forward == 0:
            raise MeasureError(f"v_fb is zero at {point:g} Hz, so the voltage injection gives no ratio")
        if current == 0:
            raise MeasureError(f"i_fb is zero at {point:g} Hz, so the current injection gives no ratio")
        voltage_ratio = -back / forward
        current_ratio = -(current - 1) / current
        denominator = voltage_ratio + current_ratio + 2
        if not (cmath.isfinite(voltage_ratio) and cmath.isfinite(current_ratio) and cmath.isfinite(denominator)):
            raise MeasureError(f"the injection ratios at {point:g} Hz are not finite numbers")
        if denominator == 0:
            raise MeasureError(f"Tv + Ti + 2 is zero at {point:g} Hz")
        value = (voltage_ratio * current_ratio - 1) / denominator
        if not cmath.isfinite(value):
            raise MeasureError(f"the loop gain at {point:g} Hz is not a finite number")
        loop.append(value)
    return loop


def probed_loop(freq, v_fb, v_out, i_fb):
    """Low-frequency gain in dB, unity-gain frequency in Hz and phase margin
    in degrees of the loop gain from the probe's three vectors."""
    loop = loop_gain(freq, v_fb, v_out, i_fb)
    for point, value in zip(freq, loop):
        if value == 0:
            raise MeasureError(f"the loop gain is zero at {point:g} Hz")
    gain_db = [20 * math.log10(abs(value)) for value in loop]
    phase_deg = [math.degrees(cmath.phase(value)) for value in loop]
    return open_loop(freq, gain_db, phase_deg)


def mean(values):
    return sum(values) / len(values)


def overshoot(times, vin, vout, step_time=SMALL_STEP_S):
    """Overshoot in percent of a follower's output on an input step at
    step_time.

    The initial levels are the means of the samples before step_time, the
    final levels the means over the last TAIL_FRACTION of the run. The peak
    is the output's extreme after step_time in the direction of the step.
    The output must change by the input's change within FOLLOW_TOLERANCE of
    it, and spread over the tail by no more than SETTLED_FRACTION of the
    input's change.
    """
    check_sweep(times, [vin, vout], "times")
    if not times[-1] > step_time:
        raise MeasureError(f"the run ends at {times[-1]:g} s and does not reach past the step at {step_time:g} s")
    before = bisect.bisect_left(times, step_time)
    if before == 0:
        raise MeasureError(f"the run starts at {times[0]:g} s, not before the step at {step_time:g} s")
    tail_start = times[-1] - TAIL_FRACTION * (times[-1] - times[0])
    if not tail_start > step_time:
        raise MeasureError(f"the run's last {TAIL_FRACTION * 100:g} % starts at {tail_start:g} s, "
                           f"not after the step at {step_time:g} s")
    tail = bisect.bisect_left(times, tail_start)

    # levels before and after
    step = mean(vin[tail:]) - mean(vin[:before])
    if step == 0:
        raise MeasureError(f"the input ends at the level it starts from, {mean(vin[:before]):g} V")
    initial = mean(vout[:before])
    final = mean(vout[tail:])
    change = final - initial

    # settled and following
    spread = max(vout[tail:]) - min(vout[tail:])
    if spread > SETTLED_FRACTION * abs(step):
        raise MeasureError(f"the output spreads over {spread * 1e3:g} mV from {times[tail]:g} s on, more than "
                           f"{SETTLED_FRACTION * 100:g} % of the {step * 1e3:g} mV step: it has not settled")
    if abs(change - step) > FOLLOW_TOLERANCE * abs(step):
        raise MeasureError(f"the output moves by {change * 1e3:g} mV on a {step * 1e3:g} mV step, not within "
                           f"{FOLLOW_TOLERANCE * 100:g} % of it: it does not follow the input")

    # peak after the step
    after = vout[bisect.bisect_right(times, step_time):]
    peak = max(after) if change > 0 else min(after)
    return max(0.0, (peak - final) / change * 100)


def crossing(times, values, level, rising, start):
    """Segment and interpolated time of the first crossing of level from
    segment start on, or None."""
    for k in range(start, len(values) - 1):
        before, after = values[k], values[k + 1]
        if (before < level <= after) if rising else (before > level >= after):
            return k, times[k] + (level - before) / (after - before) * (times[k + 1] - times[k])
    return None


def slew(times, values, low, high):
    """Rising and falling slew in V/us between 10 and 90 % of the step from
    low to high, and the least of the two.

    The rising edge is the first rise through the 10 % level and the first
    rise through the 90 % level after it; the falling edge is the first fall
    through 90 % after the rising edge and the first fall through 10 % after
    that.
    """
    check_sweep(times, [values], "times")
    if not high > low:
        raise MeasureError(f"the step's high level {high:g} V is not above its low level {low:g} V")
    lower = low + EDGE_FRACTION * (high - low)
    upper = high - EDGE_FRACTION * (high - low)

    # find the rising edge
    rise_start = crossing(times, values, lower, True, 0)
    if rise_start is None:
        raise MeasureError(f"the output never rises through {lower:g} V")
    rise_end = crossing(times, values, upper, True, rise_start[0])
    if rise_end is None:
        raise MeasureError(f"the rising edge passes {lower:g} V at {rise_start[1]:g} s "
                           f"but never reaches {upper:g} V")

    # find the falling edge after it
    fall_start = crossing(times, values, upper, False, rise_end[0])
    if fall_start is None:
        raise MeasureError(f"the output never falls through {upper:g} V after rising at {rise_end[1]:g} s")
    fall_end = crossing(times, values, lower, False, fall_start[0])
    if fall_end is None:
        raise MeasureError(f"the falling edge passes {upper:g} V at {fall_start[1]:g} s "
                           f"but never reaches {lower:g} V")

    rise = (upper - lower) / (rise_end[1] - rise_start[1]) / 1e6
    fall = (upper - lower) / (fall_end[1] - fall_start[1]) / 1e6
    return rise, fall, min(rise, fall)


def edge(vin, error, limit, middle, step, rail=None):
    """Input where the error first reaches the limit going from middle in
    the direction of step, interpolated in the signed error. A sweep end
    that lies on a supply rail (within RAIL_V of rail) is an edge in itself,
    since no input lies beyond it."""
    good = middle
    while 0 <= good + step < len(vin) and abs(error[good + step]) < limit:
        good += step
    bad = good + step
    if not 0 <= bad < len(vin):
        if rail is not None and abs(vin[good] - rail) <= RAIL_V:
            return vin[good]
        raise MeasureError(f"the output tracks within {limit * 1e3:g} mV up to the end of the sweep "
                           f"at {vin[good]:g} V, so the edge is not in it")
    target = math.copysign(limit, error[bad])
    return vin[good] + (target - error[good]) / (error[bad] - error[good]) * (vin[bad] - vin[good])


def tracked_range(vin, vout, limit=TRACK_LIMIT_V, centre=TRACK_CENTRE_V, low_rail=None):
    """Low and high edges and width of the widest unbroken input range about
    centre where |vout - vin| < limit.

    An edge beyond the end of the sweep is refused rather than taken at the
    sweep's end, unless the sweep starts on low_rail.
    """
    check_sweep(vin, [vout], "input voltages")
    if not vin[0] <= centre <= vin[-1]:
        raise MeasureError(f"the centre {centre:g} V is outside the sweep from {vin[0]:g} to {vin[-1]:g} V")
    error = [output - given for given, output in zip(vin, vout)]
    middle = min(range(len(vin)), key=lambda k: abs(vin[k] - centre))
    if not abs(error[middle]) < limit:
        raise MeasureError(f"the output is {error[middle] * 1e3:g} mV off at {vin[middle]:g} V, "
                           f"the point nearest the centre, against a limit of {limit * 1e3:g} mV")
    low = edge(vin, error, limit, middle, -1, low_rail)
    high = edge(vin, error, limit, middle, 1)
    return low, high, high - low


def turn_off(vin, current, threshold, on_side):
    """Input at which a pair's current falls below threshold, walking from
    the end of the sweep where the pair is on ("low" or "high"), interpolated
    linearly between the last sample above and the first below."""
    check_sweep(vin, [current], "input voltages")
    if on_side not in ("low", "high"):
        raise MeasureError(f"on_side must be low or high, not {on_side!r}")
    order = range(len(vin)) if on_side == "low" else range(len(vin) - 1, -1, -1)
    order = list(order)
    if not current[order[0]] >= threshold:
        raise MeasureError(f"the pair carries {current[order[0]]:g} at {vin[order[0]]:g} V, the {on_side} end, "
                           f"under the threshold {threshold:g}")
    for previous, index in zip(order, order[1:]):
        if current[index] < threshold:
            fraction = (current[previous] - threshold) / (current[previous] - current[index])
            return vin[previous] + fraction * (vin[index] - vin[previous])
    raise MeasureError(f"the pair's current stays at or above {threshold:g} over the whole sweep")


def rising_segment(times, vin, start):
    """Index of the first sample at or after start, once the input is
    checked to rise from there on."""
    first = bisect.bisect_left(times, start)
    if first >= len(times) - 1:
        raise MeasureError(f"the run ends at {times[-1]:g} s and does not reach past the ramp's start at {start:g} s")
    for k in range(first + 1, len(times)):
        if not vin[k] > vin[k - 1]:
            raise MeasureError(f"the ramp's input must rise, but it is {vin[k]:g} V at {times[k]:g} s "
                               f"after {vin[k - 1]:g} V at {times[k - 1]:g} s")
    return first


def follower_figures(times, vin, vout, n_pair, p_pair):
    """Where each input pair turns off along the follower's ramp, and the
    tracking error within the tracked range."""
    first = rising_segment(times, vin, FOLLOWER_START_S)
    vin, vout, n_pair, p_pair = vin[first:], vout[first:], n_pair[first:], p_pair[first:]
    low, high, width = tracked_range(vin, vout, low_rail=0.0)
    inside = [abs(output - given) for given, output in zip(vin, vout) if low <= given <= high]
    middle = min(range(len(vin)), key=lambda k: abs(vin[k] - TRACK_CENTRE_V))
    return [("follow_low_v", low), ("follow_high_v", high), ("follow_v", width),
            ("n_off_v", turn_off(vin, n_pair, PAIR_OFF_UA, "high")),
            ("p_off_v", turn_off(vin, p_pair, PAIR_OFF_UA, "low")),
            ("err_centre_mv", (vout[middle] - vin[middle]) * 1e3), ("err_worst_mv", max(inside) * 1e3)]


def named(name, measure, *args):
    """measure(*args), with a refusal naming the file it read."""
    try:
        return measure(*args)
    except MeasureError as error:
        raise MeasureError(f"{name}: {error}") from None


def ac_figures(runs):
    """The ac bench's figures from its four files, by file name.

    gbw_mhz and pm_deg, and the low-frequency loop_db, are the follower's
    loop gain from probe.txt; the open loops driven at INP and at INN give
    the _inp and _inn figures, and the INP loop the DC gain.
    """
    inp, inn, probe, step = (runs[name] for name in ("ac.txt", "inn.txt", "probe.txt", "step.txt"))
    gain, unity_inp, margin_inp = named("ac.txt", open_loop, inp["scale"], inp["loop_db"], inp["loop_deg"])
    _, unity_inn, margin_inn = named("inn.txt", open_loop, inn["scale"], inn["inn_db"], inn["inn_deg"])
    loop, unity, margin = named("probe.txt", probed_loop, probe["scale"], probe["v_fb"], probe["v_out"],
                                probe["i_fb"])
    peak = named("step.txt", overshoot, step["scale"], step["v(inp)"], step["v(out)"])
    return [("gain_db", gain), ("gbw_mhz", unity / 1e6), ("pm_deg", margin), ("loop_db", loop),
            ("gbw_inp_mhz", unity_inp / 1e6), ("pm_inp_deg", margin_inp),
            ("gbw_inn_mhz", unity_inn / 1e6), ("pm_inn_deg", margin_inn), ("overshoot_pct", peak)]


def figures(kind, folder):
    """Named figures of one bench's run folder, in print order.

    Every file of the kind is read before any figure is computed, so that a
    missing or garbled one fails the kind. The tran bench's file holds the
    step, whose samples up to STEP_END_S give the slew, and the slow ramp,
    whose samples from RAMP_START_S give the swing over the input.
    """
    runs = {name: read_wrdata(Path(folder) / name, vectors, complex_vectors)
            for name, vectors, complex_vectors in RUNS[kind]}
    if kind == "ac":
        return ac_figures(runs)
    if kind == "loop":
        probe = runs["probe.txt"]
        loop, unity, margin = named("probe.txt", probed_loop, probe["scale"], probe["v_fb"], probe["v_out"],
                                    probe["i_fb"])
        return [("gbw_mhz", unity / 1e6), ("pm_deg", margin), ("loop_db", loop)]
    columns = runs[RUNS[kind][0][0]]
    scale = columns["scale"]
    vout, vin = columns["v(out)"], columns["v(inp)"]
    check_sweep(scale, [vout, vin], "times")
    if kind == "follower":
        return follower_figures(scale, vin, vout, columns["n_pair_ua"], columns["p_pair_ua"])
    if not scale[-1] > RAMP_START_S:
        raise MeasureError(f"the run ends at {scale[-1]:g} s and does not reach past the ramp's start "
                           f"at {RAMP_START_S:g} s")

    # slew of the step
    if kind == "tran":
        end = bisect.bisect_right(scale, STEP_END_S)
        # a rise and a fall take three samples at the least
        if end < 3:
            raise MeasureError(f"the step up to {STEP_END_S:g} s holds {end} samples, "
                               "too few for a rise and a fall")
        rise, fall, least = slew(scale[:end], vout[:end], STEP_LOW_V, STEP_HIGH_V)
        return [("slew_v_us", least), ("slew_rise_v_us", rise), ("slew_fall_v_us", fall)]

    # swing over the ramp
    start = rising_segment(scale, vin, RAMP_START_S)
    # the ramp starts on VSS, so tracking down to its first point ends there
    low, high, width = tracked_range(vin[start:], vout[start:], low_rail=0.0)
    return [("swing_v", width), ("swing_low_v", low), ("swing_high_v", high)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m surebridge.measure.ota",
                                     description="print an OTA bench's figures from its wrdata output")
    parser.add_argument("kinds", nargs="+", choices=list(RUNS), metavar="KIND",
                        help=f"one or more of {', '.join(RUNS)}")
    parser.add_argument("--folder", type=Path, help="the bench's run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.folder or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
    if folder is None:
        print("ota: no run folder: give --folder or set SIGNOFF_DIR", file=sys.stderr, flush=True)
        return 1
    for kind in args.kinds:
        try:
            lines = figures(kind, folder)
        except MeasureError as error:
            print(f"ota {kind}: {error}", file=sys.stderr, flush=True)
            return 1
        for name, value in lines:
            print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
