"""Datasheet plots from the study runs"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from surebridge.models import CI_CORNERS  # noqa: E402
from surebridge.views.plot import line_chart  # noqa: E402

FIGURES = ROOT / "doc" / "figures"


def columns(path, count):
    """The y column of each of count vectors in an ngspice wrdata file."""
    if not path.is_file():
        raise SystemExit(f"error: {path} is missing; run make study-plots")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * count:
        raise SystemExit(f"error: {path} holds {data.shape} values, not {count} vectors")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


def run_file(config, bench, corner, name):
    return ROOT / "build" / "signoff" / f"{config}.sim.{bench}" / "spec" / bench / corner / name


def chopper_ron():
    """Worst switch of each chopper cell against the common mode, at each corner."""
    series = []
    for corner in CI_CORNERS:
        x, (smallest, wn4, wn13) = columns(run_file("primitives", "chopper_range", corner.name, "chopper_range.txt"), 3)
        vcm = 0.2 + x * (corner.vdd - 0.4)
        for label, ron in (("wn 3.67", smallest), ("wn 4", wn4)):
            series.append((f"{label}, {corner.name}", list(vcm), list(ron / 1000)))
    return line_chart(series, "common mode, V", "on-resistance, kOhm", "Chopper switch on-resistance, extracted cells")


def mirror_swing():
    """Ratio error of each mirror against its output voltage, at tt."""
    _, (vout, *errors) = columns(run_file("primitives-study", "mirror_swing", "tt", "mirror_swing.txt"), 5)
    labels = ("n 1:4", "n 1:1", "lvt 1:1:1", "lvt 1:1")
    series = [(label, list(vout), list(error)) for label, error in zip(labels, errors)]
    return line_chart(series, "output voltage, V", "ratio error, %", "Mirror ratio error against output voltage, tt")


def main():
    FIGURES.mkdir(exist_ok=True)
    for name, draw in (("chopper_ron.svg", chopper_ron), ("mirror_swing.svg", mirror_swing)):
        (FIGURES / name).write_text(draw())
        print(f"wrote doc/figures/{name}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
