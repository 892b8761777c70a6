"""Run a bench deck on the schematic netlists with ngspice"""

import re
import shutil
import subprocess
from pathlib import Path

from surebridge import build, models

# the tree that holds this file, so that a copy of the project benches its own cells
ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def run(deck_text, cells, tmp_path, corner="tt", vdd=1.8, temp=27, seed=None):
    """Simulate deck_text with the kit's models at one corner, with the kit's
    mismatch drawn from seed if one is given; returns the printed
    'name = value' figures as lists, in order."""
    tmp_path.mkdir(parents=True, exist_ok=True)
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    lines = models.header(models.Corner(corner, corner, vdd, temp), seed=seed or 1, mismatch=seed is not None)
    out = tmp_path / "build"
    assert build.main(["--cells", str(ROOT / "cells.toml"), "--out", str(out),
                       "--netlist", *cells]) == 0
    title, body = deck_text.split("\n", 1)
    header = [title, *lines]
    header += [f'.include "{out / "netlist" / (cell + ".spice")}"' for cell in cells]
    deck = tmp_path / "run.sp"
    deck.write_text("\n".join(header) + "\n" + body)

    # keep ngspice to one thread
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=600)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-3000:]
    assert "Error" not in log, log[-3000:]
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


def waveform(path):
    """Time and value columns of an ngspice wrdata file of one vector."""
    import numpy as np
    data = np.loadtxt(path)
    assert data.ndim == 2 and data.shape[1] >= 2, f"{path}: not a wrdata table"
    return data[:, 0], data[:, 1]


def deck(name):
    return (ROOT / "benches" / name).read_text()
