# ---------------------------------------------------------------------------
# conftest.py  shared fixtures of the test suite
# ---------------------------------------------------------------------------

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


STUDIES = ROOT / "benches" / "studies"


@pytest.fixture
def cases():
    return CASES


def load_study(name):
    """A study of benches/studies by its file name, loaded afresh; the
    studies import each other from their own folder."""
    import importlib.util
    if str(STUDIES) not in sys.path:
        sys.path.insert(0, str(STUDIES))
    spec = importlib.util.spec_from_file_location(name, STUDIES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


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
