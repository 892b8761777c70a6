"""Chopper on-resistance rule from the per-square study"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from surebridge.primitives import chopper  # noqa: E402

DECK = ROOT / "benches" / "study" / "chopper_rsq.sp"
RUN = ROOT / "build" / "signoff" / "primitives-study.sim.chopper_rsq" / "spec" / "chopper_rsq"
# the corners that the rule holds at: ss_cold and ss at -40 C with low passives
RULE_CORNERS = ("ss_cold", "ss_cold_low_passives")
# a reading above 1 GOhm a square, or negative, is junction leakage: the device is off
OFF_KOHM = 1e6
SHOWN_VCM = (0.2, 0.5, 0.6, 0.7, 0.76, 0.8, 0.9, 1.0, 1.2, 1.42)


def vectors(name):
    """The vector names of one wrdata line of the deck, in order."""
    match = re.search(rf"^wrdata {re.escape(name)} (.+)$", DECK.read_text(), re.M)
    if not match:
        raise SystemExit(f"error: {DECK.name} writes no {name}")
    return match.group(1).split()


def table(path, name):
    """Each vector of a wrdata file by name, with the sweep's index column."""
    if not path.is_file():
        raise SystemExit(f"error: {path} is missing; run signoff sim signoff/primitives_study.toml chopper_rsq")
    names = vectors(name)
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(names):
        raise SystemExit(f"error: {path} holds {data.shape} values, not {len(names)} vectors")
    return data[:, 0], {vector: data[:, 2 * index + 1] for index, vector in enumerate(names)}


def width(vector):
    """rn2p5 -> 2.5"""
    return float(vector[2:].replace("p", "."))


def device_curves(path):
    """Per-square curves in kOhm of every measured width: {(device, width): curve}."""
    _, columns = table(path, "chopper_rsq.txt")
    return {(vector[1], width(vector)): columns[vector] / 1000 for vector in columns}


def worst(curves, device, floor):
    """The worst per-square curve of a device over its widths from floor up; off is inf."""
    found = [np.where((curve <= 0) | (curve > OFF_KOHM), np.inf, curve)
             for (kind, w), curve in curves.items() if kind == device and w >= floor]
    return np.max(found, axis=0)


def vcm(index, vdd):
    return 0.2 + index * (vdd - 0.4) / 61


def rule_curves(run):
    """The rule's curves: each device's worst over its widths and over the rule's corners."""
    found = {"n": [], "p": []}
    for corner in RULE_CORNERS:
        curves = device_curves(run / corner / "chopper_rsq.txt")
        found["n"].append(worst(curves, "n", chopper.RSQ_WN_FLOOR / 1000))
        found["p"].append(worst(curves, "p", 0))
    return {device: np.max(curves, axis=0) for device, curves in found.items()}


def python_tuple(name, curve):
    """A curve as the tuple that chopper.py carries, 4 significant digits, None for off."""
    values = ["None" if not np.isfinite(value) else f"{value:.4g}" for value in curve]
    lines = [f"{name} = ("]
    for start in range(0, len(values), 8):
        lines.append("    " + ", ".join(values[start:start + 8]) + ",")
    lines.append(")")
    return "\n".join(lines)


def samples(run, corner):
    """Each switch's peak over the mismatch samples of a corner, in ohm."""
    peaks = []
    for log in sorted(run.glob(f"{corner}_sample_*/run.log")):
        peaks += [float(value) for value in re.findall(r"^ron_peak_ohm = (\S+)", log.read_text(), re.M)]
    return np.array(peaks)


def nominal(run, corner):
    log = run / corner / "run.log"
    values = [float(value) for value in re.findall(r"^ron_peak_ohm = (\S+)", log.read_text(), re.M)]
    if len(values) != 4:
        raise SystemExit(f"error: {log} holds {len(values)} switch peaks, not 4")
    return max(values)


def cell_width(vector):
    """The width of the device that a cell vector reads, from the deck's own let line."""
    match = re.search(rf"^let {vector} = .* \* (\S+) / 0\.35$", DECK.read_text(), re.M)
    if not match:
        raise SystemExit(f"error: {DECK.name} gives no width for {vector}")
    return float(match.group(1))


def report(run, corners):
    """The figures of the datasheet's derivation, corner by corner."""
    for corner, vdd in corners.items():
        folder = run / corner
        if not (folder / "chopper_rsq.txt").is_file():
            continue
        curves = device_curves(folder / "chopper_rsq.txt")
        index, cells = table(folder / "chopper_rsq_cells.txt", "chopper_rsq_cells.txt")
        volts = vcm(index, vdd)
        rows = [int(np.argmin(abs(volts - v))) for v in SHOWN_VCM if v <= vdd - 0.2 + 1e-9]
        print(f"== {corner}: per square, kOhm, at {', '.join(f'{volts[row]:.3f}' for row in rows)} V", flush=True)
        for (device, w), curve in sorted(curves.items()):
            print(f"{device} {w:7g} um: " + " ".join(f"{curve[row]:10.4g}" for row in rows), flush=True)

        # each cell's device against the kit's device of its width, at its switch's peak
        peak_row = int(np.argmax(cells["r1"]))
        print(f"cells at {volts[peak_row]:.3f} V, per square, kOhm, cell against kit device:", flush=True)
        for vector, values in cells.items():
            if vector[0] != "c":
                continue
            kit = curves[(vector[1], cell_width(vector))][peak_row]
            print(f"  {vector}: {values[peak_row] / 1000:.5g} against {kit:.5g} "
                  f"({(values[peak_row] / 1000 / kit - 1) * 100:+.3f} %)", flush=True)
        print(f"smallest cell's switch peak: {nominal(run, corner):.0f} ohm", flush=True)


def spread(run, sampled, corner="ss_cold"):
    """Each switch's peak over the mismatch samples against the nominal peak."""
    peaks = samples(sampled, corner)
    if not len(peaks):
        raise SystemExit(f"error: {sampled} holds no {corner} samples; run signoff sim with --samples 30")
    mean, sigma, top = peaks.mean(), peaks.std(ddof=1), nominal(run, corner)
    print(f"{corner}: {len(peaks)} switch peaks over samples: mean {mean:.0f} ohm, sigma {sigma:.0f} ohm "
          f"({sigma / top * 100:.2f} % of the nominal {top:.0f}), least {peaks.min():.0f}, "
          f"greatest {peaks.max():.0f}; mean + 3 sigma {((mean + 3 * sigma) / top - 1) * 100:.1f} % over the nominal; "
          f"sigma read to {100 / np.sqrt(2 * (len(peaks) - 1)):.1f} % of itself", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python benches/study/chopper_rsq.py")
    parser.add_argument("--run", default=str(RUN), help="the bench's folder of a signoff sim run")
    parser.add_argument("--samples", help="the bench's folder of a signoff sim run with --samples")
    parser.add_argument("--curves", action="store_true", help="print the rule's curves as chopper.py holds them")
    args = parser.parse_args(argv)
    run = Path(args.run)
    if args.curves:
        curves = rule_curves(run)
        print(python_tuple("RSQ_N", curves["n"]))
        print(python_tuple("RSQ_P", curves["p"]))
        return 0
    report(run, {"tt": 1.8, "ss_cold": 1.62, "ss_cold_low_passives": 1.62, "ff_hot": 1.98})
    if args.samples:
        spread(run, Path(args.samples))
    return 0


if __name__ == "__main__":
    sys.exit(main())
