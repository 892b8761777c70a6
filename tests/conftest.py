"""Shared cell fixtures"""

from pathlib import Path

import pytest

from surebridge import cells

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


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
