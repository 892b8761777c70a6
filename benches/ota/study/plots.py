"""The OTA datasheet's plots from its bench and study runs"""

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from surebridge.measure.ota import MeasureError, read_wrdata  # noqa: E402
from surebridge.models import CI_CORNERS  # noqa: E402
from surebridge.views.plot import line_chart  # noqa: E402

FIGURES = ROOT / "doc" / "figures"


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
    charts = (("ota_gain.svg", lambda: open_loop("loop_db", "gain, dB", "Open-loop gain")),
              ("ota_phase.svg", lambda: open_loop("loop_deg", "phase, deg", "Open-loop phase")),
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
