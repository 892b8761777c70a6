"""Shared parts of the layout-check tests"""

import importlib.util
import subprocess
import sys

# ROOT lives in benchdeck, which a planted-fault bench copies alone into a tree
from benchdeck import ROOT

CASES = ROOT / "tests" / "cases"


def case_module(name):
    spec = importlib.util.spec_from_file_location(name, CASES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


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
