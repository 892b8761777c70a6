"""Shared cell fixtures"""

import pytest

from checkrun import CASES, ROOT
from surebridge import build, cells


def pytest_generate_tests(metafunc):
    # run each test that takes an entry once per listed cell
    if "entry" in metafunc.fixturenames:
        entries = cells.load(ROOT / "cells.toml")
        metafunc.parametrize("entry", entries, ids=[entry["name"] for entry in entries])


@pytest.fixture
def root():
    return ROOT


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def primitive(entry):
    return cells.build(entry)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Every listed cell's layout and netlist, built once a test module."""
    folder = tmp_path_factory.mktemp("views")
    assert build.main(["--cells", str(ROOT / "cells.toml"), "--out", str(folder), "--gds", "--netlist"]) == 0
    return folder
