# ---------------------------------------------------------------------------
# conftest.py  shared fixtures of the test suite
# ---------------------------------------------------------------------------

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def cases():
    return CASES


def _post(name, folder):
    """Run the post script benches/NAME.py on folder."""
    return subprocess.run([sys.executable, str(ROOT / "benches" / f"{name}.py"),
                           "--dir", str(folder)], capture_output=True, text=True)


def _garble(path, old, new):
    """Replace old, which must be present, by new in the text file at path."""
    text = path.read_text()
    assert old in text, f"{old!r} is not in {path}"
    path.write_text(text.replace(old, new))


@pytest.fixture
def post():
    return _post


@pytest.fixture
def garble():
    return _garble
