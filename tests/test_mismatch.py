"""Device mismatch read from the kit against its own simulation"""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from surebridge import models
from surebridge.sizing import mismatch

CASES = Path(__file__).resolve().parent / "cases"
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
SEEDS = range(1, 31)

# a sample sigma of 30 lies within about 26 % of the true one at 95 %
SPREAD = 0.35

# one device each, biased in moderate inversion with its drain at mid-supply
BIASES = {"nfet_01v8": 0.7, "pfet_01v8": 0.6, "pfet_01v8_lvt": 0.38}
SIZES = {"nfet_01v8": (5, 1), "pfet_01v8_lvt": (2, 0.5)}


def netlist(device, w, l):
    bias = BIASES[device]
    if device.startswith("nfet"):
        return f"Vd d 0 0.9\nVg g 0 {bias}\nXm d g 0 0 {mismatch.PREFIX}{device} w={w} l={l}"
    return f"Vs s 0 1.8\nVd d 0 0.9\nVg g 0 {1.8 - bias:g}\nXm d g s s {mismatch.PREFIX}{device} w={w} l={l}"


def simulate(folder, device, w, l, seed, mismatch_on=True):
    """Operating point of one device; returns its current, gm and delvto."""
    folder.mkdir(parents=True, exist_ok=True)
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    instance = f"@m.xm.m{mismatch.PREFIX}{device}"
    lines = [f"* one {device} w={w} l={l}",
             *models.header(models.TT, seed=seed, mismatch=mismatch_on),
             netlist(device, w, l),
             ".control", "set numdgt=10", "op",
             f"let current = abs({instance}[id])", f"let gm = {instance}[gm]",
             f"let delvto = {instance}[delvto]", "print current gm delvto",
             ".endc", ".end"]
    deck = folder / f"seed{seed}.sp"
    deck.write_text("\n".join(lines) + "\n")

    # keep ngspice to one thread
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run([ngspice, "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-3000:]
    assert "error" not in log.lower(), log[-3000:]
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    assert set(figures) == {"current", "gm", "delvto"}, log[-3000:]
    return figures


def kit_copy(tmp_path, replace):
    """A kit of links to the real model set, with some files replaced by the
    given bytes or left out where given None."""
    real = Path(os.environ["PDK_ROOT"])
    root = tmp_path / "pdk"
    for line in models.header(models.TT):
        if not line.startswith(".include "):
            continue
        source = Path(line.split(" ", 1)[1])
        target = root / source.relative_to(real)
        target.parent.mkdir(parents=True, exist_ok=True)
        if source.name not in replace:
            target.symlink_to(source)
        elif replace[source.name] is not None:
            target.write_bytes(replace[source.name])
    return root


def kit_file(name):
    return models.combined() / "continuous" / name


@pytest.mark.parametrize("device", sorted(SIZES))
def test_current_spread_follows_predicted_sigma(device, tmp_path):
    w, l = SIZES[device]
    predicted = mismatch.device_sigma(device, w, l)
    nominal = simulate(tmp_path / "nominal", device, w, l, 1, mismatch_on=False)
    gm_id = nominal["gm"] / nominal["current"]
    print(f"{device} w={w} l={l}: sigma_vt {predicted.vt * 1e3:.3f} mV, sigma_beta {predicted.beta:.4f}, "
          f"gm/ID {gm_id:.2f} /V at {nominal['current'] * 1e6:.3f} uA", flush=True)

    # run one sample a seed
    currents, shifts = [], []
    for seed in SEEDS:
        sample = simulate(tmp_path / "samples", device, w, l, seed)
        currents.append(sample["current"])
        shifts.append(sample["delvto"])
    print(f"{device}: {len(currents)} samples, current {min(currents) * 1e6:.3f} to {max(currents) * 1e6:.3f} uA",
          flush=True)

    # compare the spread of the current and of the threshold shift
    expected_current = math.hypot(gm_id * predicted.vt, predicted.beta)
    current_ratio = np.std(np.log(currents), ddof=1) / expected_current
    shift_ratio = np.std(shifts, ddof=1) / predicted.vt
    print(f"{device}: sigma(dI/I) {np.std(np.log(currents), ddof=1) * 100:.3f} % against "
          f"{expected_current * 100:.3f} % predicted (ratio {current_ratio:.3f}); "
          f"sigma(delvto) {np.std(shifts, ddof=1) * 1e3:.3f} mV against {predicted.vt * 1e3:.3f} mV "
          f"(ratio {shift_ratio:.3f}); allowed {1 - SPREAD:.2f} to {1 + SPREAD:.2f}", flush=True)
    assert abs(current_ratio - 1) < SPREAD
    assert abs(shift_ratio - 1) < SPREAD


@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8", "pfet_01v8_lvt"])
def test_sigma_follows_area_as_the_kit_draws_it(device, tmp_path):
    # one seed draws the same number of sigmas at either size, so the
    # kit's delvto shifts stand in the ratio of the two sigmas
    small, large = (1, 0.5), (4, 2)
    shifts = [simulate(tmp_path / f"w{w}_l{l}", device, w, l, 1)["delvto"] for w, l in (small, large)]
    sigmas = [mismatch.device_sigma(device, w, l).vt for w, l in (small, large)]
    pelgrom = math.sqrt((large[0] * large[1]) / (small[0] * small[1]))
    print(f"{device}: sigma_vt {sigmas[0] * 1e3:.4f} mV at w=1 l=0.5, {sigmas[1] * 1e3:.4f} mV at w=4 l=2, "
          f"ratio {sigmas[0] / sigmas[1]:.6f}; kit's shifts {shifts[0] * 1e3:.4f} and {shifts[1] * 1e3:.4f} mV, "
          f"ratio {shifts[0] / shifts[1]:.6f}; 1/sqrt(WL) alone gives {pelgrom:.6f}", flush=True)
    assert abs(shifts[0]) > sigmas[0] / 2, "the seed drew too small a shift to compare"
    assert sigmas[0] / sigmas[1] == pytest.approx(shifts[0] / shifts[1], rel=1e-5)
    if device.startswith("pfet"):
        assert sigmas[0] / sigmas[1] == pytest.approx(pelgrom, rel=1e-12)
    else:
        # the kit scales the nfet's draw by a factor of l, w and l*w
        assert sigmas[0] / sigmas[1] > pelgrom


@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8", "pfet_01v8_lvt"])
def test_fingers_act_as_one_device(device):
    w, l, nf = 1, 0.5, 4
    fingers = mismatch.device_sigma(device, w, l, nf)
    finger = mismatch.device_sigma(device, w, l)
    wide = mismatch.device_sigma(device, nf * w, l)
    print(f"{device}: {nf} fingers of w={w} l={l}: {fingers.vt * 1e3:.4f} mV; one of w={nf * w}: "
          f"{wide.vt * 1e3:.4f} mV", flush=True)
    assert fingers.vt == pytest.approx(finger.vt / math.sqrt(nf), rel=1e-12)
    if device.startswith("pfet"):
        assert fingers.vt == pytest.approx(wide.vt, rel=1e-12)
    else:
        # the nfet's size factor is taken at each finger's own width
        assert fingers.vt > wide.vt


def test_beta_term_is_read(tmp_path):
    root = kit_copy(tmp_path, {"models_fet.spice": (CASES / "mismatch_fet_mobility.spice").read_bytes()})
    side = mismatch.device_sigma("nfet_01v8", 1, 1, pdk_root=root)
    offset = mismatch.pair_offset(side, 10)
    ratio = mismatch.mirror_ratio(side, 4, 10)
    print(f"mobility case: sigma_vt {side.vt * 1e3:.3f} mV, sigma_beta {side.beta * 100:.3f} %, "
          f"pair {offset * 1e3:.4f} mV, 1:4 mirror {ratio * 100:.4f} %", flush=True)
    assert side.vt == pytest.approx(0.005, rel=1e-12)
    assert side.beta == pytest.approx(0.02, rel=1e-12)
    assert offset == pytest.approx(math.sqrt(2) * math.sqrt(0.005 ** 2 + (0.02 / 10) ** 2), rel=1e-12)
    assert ratio == pytest.approx(math.sqrt(1.25) * math.hypot(10 * 0.005, 0.02), rel=1e-12)


def test_pair_and_mirror_of_the_kit():
    side = mismatch.device_sigma("pfet_01v8_lvt", 5, 1, 12)
    print(f"pfet_01v8_lvt w=5 l=1 nf=12: pair {mismatch.pair_offset(side, 15) * 1e3:.4f} mV, "
          f"1:1 mirror {mismatch.mirror_ratio(side, 1, 15) * 100:.4f} %", flush=True)
    assert side.beta == 0
    assert mismatch.pair_offset(side, 15) == pytest.approx(math.sqrt(2) * side.vt, rel=1e-12)
    assert mismatch.pair_offset(side, 5) == mismatch.pair_offset(side, 15)
    assert mismatch.mirror_ratio(side, 1, 15) == pytest.approx(15 * math.sqrt(2) * side.vt, rel=1e-12)
    with pytest.raises(ValueError, match="gm/ID"):
        mismatch.pair_offset(side, 0)


def test_unknown_device_fails():
    with pytest.raises(mismatch.MismatchError, match="no device 'nfet_09v9'"):
        mismatch.device_sigma("nfet_09v9", 1, 1)


@pytest.mark.parametrize("w, l", [(1, 0.1), (0.2, 1), (2000, 1)], ids=["short", "narrow", "wide"])
def test_uncovered_size_fails(w, l):
    with pytest.raises(mismatch.MismatchError, match="no model of the kit holds"):
        mismatch.device_sigma("nfet_01v8", w, l)


def test_missing_kit_fails(tmp_path):
    with pytest.raises(models.ModelError, match="no combined models"):
        mismatch.device_sigma("nfet_01v8", 1, 1, pdk_root=tmp_path)


@pytest.mark.parametrize("name", ["models_global.spice", "models_fet.spice", "parameters_fet_tt.spice"])
def test_missing_model_file_fails(name, tmp_path):
    root = kit_copy(tmp_path, {name: None})
    with pytest.raises(models.ModelError, match=f"no combined models|has no .*{name}") as failure:
        mismatch.device_sigma("nfet_01v8", 1, 1, pdk_root=root)
    print(f"without {name}: {failure.value}", flush=True)


def cut_short():
    # end the file inside the nfet's subcircuit, after its delvto line
    lines = kit_file("models_fet.spice").read_text().splitlines(keepends=True)
    start = next(i for i, line in enumerate(lines) if re.match(r"\.subckt\s+sky130_fd_pr__nfet_01v8\s", line))
    end = next(i for i in range(start, len(lines)) if lines[i].startswith("+ delvto"))
    return "".join(lines[:end + 1]).encode()


def garbled_constant():
    text = kit_file("models_global.spice").read_text()
    text, count = re.subn(r"(sw_mm_vth0_sky130_fd_pr__nfet_01v8 = [0-9.e+-]+)", r"\1x", text)
    assert count == 1, "the nfet's matching constant is not where the test expects it"
    return text.encode()


@pytest.mark.parametrize("name, content, words", [
    pytest.param("models_fet.spice", cut_short, "has no .ends", id="fet_cut_short"),
    pytest.param("models_fet.spice", lambda: bytes(range(256)) * 64, "cannot read", id="fet_binary"),
    pytest.param("models_fet.spice", lambda: (CASES / "mismatch_fet_garbled.spice").read_bytes(),
                 "cannot read the expression", id="fet_garbled_expression"),
    pytest.param("models_fet.spice", lambda: (CASES / "mismatch_fet_oxide.spice").read_bytes(),
                 "draws deltox", id="fet_unmapped_term"),
    pytest.param("models_global.spice", garbled_constant, "cannot read the expression", id="global_garbled"),
])
def test_garbled_model_file_fails(name, content, words, tmp_path):
    root = kit_copy(tmp_path, {name: content()})
    with pytest.raises(mismatch.MismatchError, match=words) as failure:
        mismatch.device_sigma("nfet_01v8", 1, 1, pdk_root=root)
    print(f"{name}: {failure.value}", flush=True)
