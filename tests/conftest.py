# ---------------------------------------------------------------------------
# conftest.py  shared fixtures of the test suite
# ---------------------------------------------------------------------------

import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def cases():
    return CASES
