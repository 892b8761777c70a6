"""Size limits of the fet arrays"""

import json

import pytest

from surebridge import build
from surebridge.primitives import ParameterError
from surebridge.primitives.mos import mos

REFUSED = [
    pytest.param({"device": "pfet_01v8_lvt", "w": 0.42, "l": 0.345}, ["l = 0.345", "poly.1b"],
                 id="lvt_l_below_poly1b"),
    pytest.param({"device": "nfet_01v8", "w": 0.42, "l": 0.1475}, ["l = 0.1475", "5 nm grid"],
                 id="l_off_grid"),
    pytest.param({"device": "nfet_01v8", "w": 0.4225, "l": 0.15}, ["w = 0.4225", "5 nm grid"],
                 id="w_off_grid"),
    pytest.param({"device": "nfet_01v8", "w": 0.415, "l": 0.15}, ["w = 0.415", "difftap.2"],
                 id="w_below_difftap2"),
    pytest.param({"device": "nfet_01v8", "w": 0.42, "l": 0.145}, ["l = 0.145", "poly.1a"],
                 id="l_below_poly1a"),
    pytest.param({"device": "nfet_01v8", "w": 0.42, "l": 0.15, "nf": 0}, ["nf = 0", "outside 1"],
                 id="nf_zero"),
    pytest.param({"device": "nfet_01v8", "w": 0.42, "l": 0.15, "nf": 1.5}, ["nf", "whole number"],
                 id="nf_fraction"),
    pytest.param({"device": "nfet_01v8", "w": "0.42", "l": 0.15}, ["w", "number in um"],
                 id="w_string"),
]

ACCEPTED = [
    pytest.param({"device": "pfet_01v8_lvt", "w": 0.42, "l": 0.35}, id="lvt_l_at_poly1b"),
    pytest.param({"device": "nfet_01v8", "w": 0.42, "l": 0.5}, id="w_at_difftap2"),
    pytest.param({"device": "nfet_01v8", "w": 1.0, "l": 0.15}, id="l_at_poly1a"),
    pytest.param({"device": "nfet_01v8", "w": 0.42, "l": 0.15, "nf": 1}, id="nf_one"),
    pytest.param({"device": "nfet_01v8", "w": 0.425, "l": 0.15}, id="w_on_grid"),
    pytest.param({"device": "pfet_01v8", "w": 0.42, "l": 0.155, "nf": 3}, id="l_on_grid"),
]


def write_cells(path, name, params):
    """A one-cell cells.toml for the mos generator."""
    table = ", ".join(f"{key} = {json.dumps(value)}" for key, value in params.items())
    path.write_text(f'[[cell]]\nname = "{name}"\ngenerator = "mos"\nparams = {{ {table} }}\n')
    return path


def written_files(folder):
    return sorted(path for path in folder.rglob("*") if path.is_file()) if folder.exists() else []


@pytest.mark.parametrize("params, words", REFUSED)
def test_generator_refuses(params, words):
    with pytest.raises(ParameterError) as caught:
        mos(**params)
    for word in words:
        assert word in str(caught.value), f"{word!r} missing from {caught.value}"


@pytest.mark.parametrize("params, words", REFUSED)
def test_build_of_refused_writes_nothing(params, words, tmp_path, capsys):
    listing = write_cells(tmp_path / "cells.toml", "sb_refused", params)
    out = tmp_path / "out"
    status = build.main(["--cells", str(listing), "--out", str(out)])
    errors = capsys.readouterr().err
    assert status == 2
    assert "sb_refused" in errors
    for word in words:
        assert word in errors, f"{word!r} missing from {errors}"
    assert written_files(out) == []


@pytest.mark.parametrize("params", ACCEPTED)
def test_limit_builds(params, tmp_path):
    name = mos(**params).name
    listing = write_cells(tmp_path / "cells.toml", name, params)
    out = tmp_path / "out"
    assert build.main(["--cells", str(listing), "--out", str(out)]) == 0
    expected = [out / "gds" / f"{name}.gds", out / "netlist" / f"{name}.spice",
                out / "xschem" / f"{name}.sym"]
    # each layout and netlist carries the stamp of the entry it was built from
    stamps = [out / "gds" / f"{name}.entry", out / "netlist" / f"{name}.entry"]
    assert written_files(out) == sorted(expected + stamps)
    for path in expected:
        assert path.stat().st_size > 0, f"{path.name} is empty"
