# ---------------------------------------------------------------------------
# test_imd3.py  the imd3 bench: tones, products and the intercept points
# ---------------------------------------------------------------------------

import math
import pathlib
import shutil

import numpy as np
import pytest

from mbark.measure import coherent, imd3
from mbark.driver import benches, corners

ROOT = pathlib.Path(__file__).resolve().parent.parent
STANDIN = ROOT / "tests" / "cases" / "p1db" / "standin.spice"
STANDIN_HEADER = [f".lib {corners.KIT}/cornerMOSlv.lib mos_tt", ".param vdd=1.2", ".temp 27",
                  f".include {STANDIN}"]
A1, A3 = 3.5, -16.0                      # the stand-in's cubic
LOW, HIGH = 2.399e9, 2.4e9


def record(emf=0.2, low=1.0, high=1.0, product_low=1e-3, product_high=1e-3, length=1e-6,
           low_hz=LOW, points=64, settle=10e-9):
    rng = np.random.default_rng(5)
    step = 1 / (HIGH * points)
    time = [settle - step]
    while time[-1] < settle + length:
        time.append(time[-1] + step * rng.uniform(0.4, 1.0))
    time = np.array(time)
    tone = lambda f: np.sin(2 * math.pi * f * time)  # noqa: E731
    source = emf * (tone(low_hz) + tone(HIGH))
    output = (low * tone(low_hz) + high * tone(HIGH) + product_low * tone(2 * low_hz - HIGH)
              + product_high * tone(2 * HIGH - low_hz))
    return imd3.Record(time, source, output, low_hz, HIGH, settle, length, points)


# ---------------------------------------------------------------------------
# 1 Record and figures against hand values
# ---------------------------------------------------------------------------

def test_tones_and_products_against_hand_values():
    found = imd3.measure(record(emf=0.2, low=0.5, high=0.4, product_low=2e-3,
                                product_high=1e-3))
    for name, value in (("source_low", 0.2), ("source_high", 0.2), ("low", 0.5),
                        ("high", 0.4), ("product_low", 2e-3), ("product_high", 1e-3)):
        assert found[name] == pytest.approx(value, rel=2e-3), name


def test_figures_by_hand():
    # lower side: 0.5 V against 5 mV, 40 dBc; tone in -20 dBm from an EMF of 0.2 V
    found = imd3.figures({"source_low": 0.2, "source_high": 0.2, "low": 0.5, "high": 0.5,
                          "product_low": 5e-3, "product_high": 2.5e-3})
    pin = 10 * math.log10(0.1 ** 2 / 100 * 1000)
    assert found["worse_side"] == "lower"
    assert found["imd3_dbc"] == pytest.approx(40.0)
    assert found["iip3_dbm"] == pytest.approx(pin + 20.0)
    assert found["oip3_dbm"] == pytest.approx(10 * math.log10(0.25 / 100 * 1000) + 20.0)
    assert found["gain_db"] == pytest.approx(found["oip3_dbm"] - found["iip3_dbm"])


@pytest.mark.parametrize("low, high, side", [(2e-3, 1e-3, "lower"), (1e-3, 2e-3, "upper")])
def test_worse_product_in_both_orders(low, high, side):
    found = imd3.figures({"source_low": 0.2, "source_high": 0.2, "low": 0.5, "high": 0.5,
                          "product_low": low, "product_high": high})
    assert found["worse_side"] == side
    assert found["imd3_dbc"] == pytest.approx(20 * math.log10(0.5 / 2e-3))


def test_larger_product_lowers_the_intercept():
    small = imd3.figures({"source_low": 0.2, "source_high": 0.2, "low": 0.5, "high": 0.5,
                          "product_low": 1e-3, "product_high": 1e-3})
    large = imd3.figures({"source_low": 0.2, "source_high": 0.2, "low": 0.5, "high": 0.5,
                          "product_low": 1e-2, "product_high": 1e-2})
    assert large["iip3_dbm"] == pytest.approx(small["iip3_dbm"] - 10.0)


def test_incoherent_tones_refused():
    with pytest.raises(coherent.RecordError, match="whole number"):
        imd3.measure(record(low_hz=2.3995e9))


@pytest.mark.parametrize("value", [0.0, -1e-3, float("nan"), None])
def test_unusable_amplitudes_refused(value):
    amplitudes = {"source_low": 0.2, "source_high": 0.2, "low": 0.5, "high": 0.5,
                  "product_low": 1e-3, "product_high": value}
    with pytest.raises(coherent.RecordError):
        imd3.figures(amplitudes)


# ---------------------------------------------------------------------------
# 2 The bench's deck on the stand-in cubic
# ---------------------------------------------------------------------------
#
# For two tones of amplitude a at the input x, y = A1 x + A3 x^3 carries
# 3/4 |A3| a^3 at each product, and the extrapolated intercept lies where
# a^2 = 4/3 A1 / |A3|, with Pin = a^2 / 100 W (x is half the EMF).

@pytest.fixture(scope="module")
def standin_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("imd3_standin")
    figures = benches.run_imd3(STANDIN_HEADER, folder, "stand-in", {"settle_s": 50e-9})
    return folder, figures


def test_standin_intercept_against_the_cubic(standin_run):
    _, figures = standin_run
    iip3 = 10 * math.log10(4 / 3 * A1 / abs(A3) / 100 * 1000)
    assert iip3 == pytest.approx(4.649, abs=0.001)
    assert figures["iip3_dbm"] == pytest.approx(iip3, abs=0.5)
    assert figures["pin_dbm"] == pytest.approx(-20.0, abs=0.02)
    assert figures["lower_dbc"] == pytest.approx(figures["upper_dbc"], abs=0.05)


def test_post_script_on_the_standin_run(standin_run, post):
    folder, figures = standin_run
    result = post("imd3", folder)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(printed["iip3_dbm"]) == pytest.approx(figures["iip3_dbm"], abs=1e-5)
    assert set(printed) >= {"iip3_dbm", "oip3_dbm", "imd3_dbc"}


# ---------------------------------------------------------------------------
# 3 Files of a run
# ---------------------------------------------------------------------------

@pytest.fixture
def run_copy(standin_run, tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(standin_run[0], folder)
    return folder


@pytest.mark.parametrize("name", ["run.log", "imd3.raw"])
def test_missing_file_refused(run_copy, name):
    (run_copy / name).unlink()
    with pytest.raises(coherent.RecordError, match="no "):
        imd3.read(run_copy)


def test_garbled_raw_file_refused(run_copy):
    (run_copy / "imd3.raw").write_bytes(b"Title: nothing\n")
    with pytest.raises(coherent.RecordError):
        imd3.read(run_copy)


@pytest.mark.parametrize("old, new, message", [
    ("record_points = ", "record_points = x", "unreadable"),
    ("record_low_hz = ", "record_low = ", "prints no record_low_hz"),
])
def test_garbled_log_refused(run_copy, garble, old, new, message):
    garble(run_copy / "run.log", old, new)
    with pytest.raises(coherent.RecordError, match=message):
        imd3.read(run_copy)


def test_post_script_fails_without_a_run(tmp_path, post):
    result = post("imd3", tmp_path)
    assert result.returncode == 1 and "imd3: no " in result.stderr
