"""The OTA datasheet's plots from its bench and study runs"""

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from surebridge.measure.ota import MeasureError, loop_gain, read_wrdata  # noqa: E402
from surebridge.models import CI_CORNERS  # noqa: E402
from surebridge.views.plot import line_chart  # noqa: E402

FIGURES = ROOT / "doc" / "figures"

# the load study's capacitances, in pF
LOADS_PF = (1, 2, 3, 5, 7, 10, 15, 20)


def run_file(config, bench, corner, name):
    path = ROOT / "build" / "signoff" / f"{config}.sim.{bench}" / "spec" / bench / corner / name
    if not path.is_file():
        raise SystemExit(f"error: {path} is missing; run make ota-plots")
    return path


def open_loop(field, label, title):
    """Open-loop gain or phase against frequency at the three corners."""
    series = []
    for corner in CI_CORNERS:
        columns = read_wrdata(run_file("ota", "ac", corner.name, "ac.txt"), ("loop_db", "loop_deg"))
        points = [(math.log10(frequency), value) for frequency, value in zip(columns["scale"], columns[field])]
        series.append((corner.name, [x for x, _ in points], [y for _, y in points]))
    return line_chart(series, "log10 of frequency in Hz", label, title)


def follower_loop(part, label, title):
    """The follower's loop gain or phase against frequency at the three
    corners, from the ac bench's probe."""
    series = []
    for corner in CI_CORNERS:
        columns = read_wrdata(run_file("ota", "ac", corner.name, "probe.txt"), ("v_fb", "v_out", "i_fb"),
                              ("v_fb", "v_out", "i_fb"))
        loop = loop_gain(columns["scale"], columns["v_fb"], columns["v_out"], columns["i_fb"])
        if part == "gain":
            values = [20 * math.log10(abs(value)) for value in loop]
        else:
            values = unwrapped_phase(loop)
        series.append((corner.name, [math.log10(frequency) for frequency in columns["scale"]], values))
    return line_chart(series, "log10 of frequency in Hz", label, title)


def unwrapped_phase(loop):
    """Phase of each point in degrees, made continuous from the first."""
    phase = [math.degrees(math.atan2(loop[0].imag, loop[0].real))]
    for value in loop[1:]:
        step = math.degrees(math.atan2(value.imag, value.real)) - phase[-1]
        phase.append(phase[-1] + step - 360 * round(step / 360))
    return phase


def step():
    """The follower's 10 mV step at 0.9 V at the three corners, in mV above
    the level before the step."""
    series = []
    for corner in CI_CORNERS:
        columns = read_wrdata(run_file("ota", "ac", corner.name, "step.txt"), ("v(out)", "v(inp)"))
        before = [output for time, output in zip(columns["scale"], columns["v(out)"]) if time < 1e-6]
        if not before:
            raise SystemExit(f"error: the {corner.name} step has no sample before 1 us")
        start = sum(before) / len(before)
        points = [(time * 1e6, (output - start) * 1e3) for time, output in zip(columns["scale"], columns["v(out)"])
                  if 0.5e-6 <= time <= 4e-6]
        series.append((corner.name, [x for x, _ in points], [y for _, y in points]))
    return line_chart(series, "time, us", "output, mV", "Follower, 10 mV step at 0.9 V")


def load_study():
    """The follower's phase margin against the load capacitance at the
    three corners, from the load study's runs."""
    series = []
    for corner in CI_CORNERS:
        margins = []
        for load in LOADS_PF:
            log = run_file("ota-study", "loop_load", f"{corner.name}_cload_{load}p", "post.log").read_text()
            found = dict(line.split(" = ") for line in log.splitlines() if " = " in line)
            if "pm_deg" not in found:
                raise SystemExit(f"error: no pm_deg in the {corner.name} {load} pF run's post.log")
            margins.append(float(found["pm_deg"]))
        series.append((corner.name, list(LOADS_PF), margins))
    return line_chart(series, "load capacitance, pF", "phase margin, deg", "Follower's phase margin against load")


def follower():
    """The follower's tracking error against its input at ss_cold."""
    columns = read_wrdata(run_file("ota-study", "follower", "ss_cold", "follower.txt"),
                          ("v(out)", "v(inp)", "n_pair_ua", "p_pair_ua"))
    points = [(given, (output - given) * 1e3) for time, given, output in
              zip(columns["scale"], columns["v(inp)"], columns["v(out)"]) if time >= 10e-6]
    inside = [(given, error) for given, error in points if abs(error) <= 20]
    return line_chart([("ss_cold", [x for x, _ in inside], [y for _, y in inside])], "input, V",
                      "output - input, mV", "Follower tracking error within 20 mV, ss_cold")


def main():
    FIGURES.mkdir(exist_ok=True)
    charts = (("ota_gain.svg", lambda: open_loop("loop_db", "gain, dB", "Open-loop gain from INP")),
              ("ota_phase.svg", lambda: open_loop("loop_deg", "phase, deg", "Open-loop phase from INP")),
              ("ota_loop_gain.svg", lambda: follower_loop("gain", "gain, dB", "Follower's loop gain")),
              ("ota_loop_phase.svg", lambda: follower_loop("phase", "phase, deg", "Follower's loop phase")),
              ("ota_step.svg", step),
              ("ota_load.svg", load_study),
              ("ota_follower.svg", follower))
    try:
        for name, draw in charts:
            (FIGURES / name).write_text(draw())
            print(f"wrote doc/figures/{name}", flush=True)
    except MeasureError as error:
        raise SystemExit(f"error: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
