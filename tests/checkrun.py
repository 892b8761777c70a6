"""Shared parts of the layout-check tests"""

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

from surebridge import build

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def case_module(name):
    spec = importlib.util.spec_from_file_location(name, CASES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("views")
    assert build.main(["--cells", str(ROOT / "cells.toml"), "--out", str(folder), "--gds", "--netlist"]) == 0
    return folder


def expect_fail(status, out, words):
    """A non-zero exit, FAIL lines only, and every expected word."""
    assert status != 0, out
    assert out.startswith("FAIL ")
    assert "PASS" not in out
    for word in words:
        assert word in out, f"{word!r} missing from {out!r}"


def expect_module_exit(module, tmp_path):
    """The module, run as a program on missing files, fails with status 1."""
    result = subprocess.run([sys.executable, "-m", module,
                             str(tmp_path / "none.gds"), str(tmp_path / "none.spice")],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 1
    assert result.stdout.startswith("FAIL none: ")
    assert "no such file" in result.stdout
