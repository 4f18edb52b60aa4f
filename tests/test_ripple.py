# ---------------------------------------------------------------------------
# test_ripple.py  record, FFT and figures of the ripple bench
# ---------------------------------------------------------------------------

import math
import pathlib
import re
import shutil
import types

import numpy as np
import pytest

from mbark.measure import ripple
from mbark.driver import benches, ripple_full

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "ripple"
STANDIN = types.SimpleNamespace(name="standin", header=lambda: [".param vdd=1.2", ".temp 27"])

CARRIER = 2.4e9
RIPPLE = 80e6
POINTS = 64
SETTLE = 20e-9


# ---------------------------------------------------------------------------
# Known tones
# ---------------------------------------------------------------------------

def tones_record(carrier=1.0, upper=1e-3, lower=2e-3, supply=0.05, time=None,
                 ripple_hz=RIPPLE, periods=1):
    """A record of known tones on the bench's grid, or on the times given."""
    step = 1 / (CARRIER * POINTS)
    if time is None:
        count = int(round((SETTLE + periods / ripple_hz) / step)) + 1
        time = step * np.arange(count)
    w0, ws = 2 * math.pi * CARRIER, 2 * math.pi * ripple_hz
    output = (0.3 + carrier * np.cos(w0 * time) + upper * np.cos((w0 + ws) * time + 0.4)
              + lower * np.sin((w0 - ws) * time - 1.1))
    rail = 1.2 + supply * np.sin(ws * time + 0.7)
    return ripple.Record(time, output, rail, CARRIER, ripple_hz, SETTLE, periods, POINTS)


def test_tone_amplitudes_against_their_hand_values():
    found = ripple.measure(tones_record())
    assert found["carrier"] == pytest.approx(1.0, rel=1e-9)
    assert found["upper"] == pytest.approx(1e-3, rel=1e-6)
    assert found["lower"] == pytest.approx(2e-3, rel=1e-6)
    assert found["ripple"] == pytest.approx(0.05, rel=1e-9)


def test_tones_on_uneven_simulator_points():
    # ngspice places its own points; steps of a third of the grid's, jittered
    step = 1 / (CARRIER * POINTS)
    rng = np.random.default_rng(7)
    time = np.cumsum(np.r_[0.0, step / 3 * (0.5 + rng.random(3 * 5200))])
    found = ripple.figures(ripple.measure(tones_record(time=time)), 34)
    assert found["sideband_dbc"] == pytest.approx(20 * math.log10(1 / 2e-3), abs=0.01)


def test_figures_by_hand():
    # 2 mV lower sideband under a 1 V carrier: 53.98 dBc; 50 mV of ripple is -26.02 dBV
    found = ripple.figures({"carrier": 1.0, "upper": 1e-3, "lower": 2e-3, "ripple": 0.05}, 34)
    assert found["sideband_dbc"] == pytest.approx(53.979400, abs=1e-6)
    assert found["psrr_dbv"] == pytest.approx(53.979400 - 26.020600, abs=1e-5)
    assert found["carrier_dbm"] == pytest.approx(10.0, abs=1e-9)     # 1 V peak in 50 ohm
    assert found["sideband_dbm"] == pytest.approx(10.0 - 53.979400, abs=1e-5)


@pytest.mark.parametrize("upper, lower, side", [(1e-3, 2e-3, "lower"), (2e-3, 1e-3, "upper")])
def test_larger_sideband_in_both_orders(upper, lower, side):
    found = ripple.figures({"carrier": 1.0, "upper": upper, "lower": lower, "ripple": 0.05}, 34)
    assert found["larger_sideband"] == side
    assert found["sideband_dbc"] == pytest.approx(53.979400, abs=1e-6)


@pytest.mark.parametrize("dbc, passed", [(34.0, 1), (33.999998, 0), (34.000002, 1)])
def test_pass_just_either_side_of_the_limit(dbc, passed):
    side = 10 ** (-dbc / 20)
    found = ripple.figures({"carrier": 1.0, "upper": side, "lower": side / 2, "ripple": 0.05},
                           34)
    assert found["sideband_pass"] == passed


# ---------------------------------------------------------------------------
# Refused records
# ---------------------------------------------------------------------------

def test_incoherent_ripple_refused():
    # 2.4 GHz over 70 MHz is 34.29 carrier periods a ripple period
    with pytest.raises(ripple.RippleError, match="whole number"):
        ripple.measure(tones_record(ripple_hz=70e6))


def test_coarse_simulator_step_refused():
    step = 1 / (CARRIER * POINTS)
    time = 1.5 * step * np.arange(1400)
    with pytest.raises(ripple.RippleError, match="exceeds"):
        ripple.measure(tones_record(time=time))


def test_short_run_refused():
    record = tones_record()
    cut = ripple.Record(record.time[:-50], record.output[:-50], record.supply[:-50],
                        CARRIER, RIPPLE, SETTLE, 1, POINTS)
    with pytest.raises(ripple.RippleError, match="covers"):
        ripple.measure(cut)


@pytest.mark.parametrize("amplitudes", [
    {"carrier": 1.0, "upper": 0.0, "lower": 1e-3, "ripple": 0.05},
    {"carrier": 1.0, "upper": float("nan"), "lower": 1e-3, "ripple": 0.05},
    {"carrier": 1.0, "lower": 1e-3, "ripple": 0.05}])
def test_unusable_amplitudes_refused(amplitudes):
    with pytest.raises(ripple.RippleError):
        ripple.figures(amplitudes, 34)


LOG = """record_phase_deg = -9.4
record_carrier_hz = 2.400000000000e+09
record_ripple_hz = 8.000000000000e+07
record_settle_s = 1.500000000000e-07
record_periods = 1.000000000000e+00
record_points = 6.400000000000e+01
"""


def test_settings_read_from_the_log():
    found = ripple.settings(LOG)
    assert found["record_ripple_hz"] == 80e6 and found["record_points"] == 64


@pytest.mark.parametrize("log, message", [
    (LOG.replace("record_points = 6.400000000000e+01\n", ""), "no record_points"),
    (LOG.replace("8.000000000000e+07", "8.0e+07x"), "unreadable"),
    (LOG + "record_periods = 2\n", "twice"),
    (LOG.replace("1.500000000000e-07", "nan"), "record_settle_s")])
def test_missing_or_garbled_settings_refused(log, message):
    with pytest.raises(ripple.RippleError, match=message):
        ripple.settings(log)


def test_missing_raw_file_refused(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    with pytest.raises(ripple.RippleError, match="no .*ripple.raw"):
        ripple.read(tmp_path)


def test_garbled_raw_file_refused(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    (tmp_path / "ripple.raw").write_bytes(b"Title: junk\nNo. Variables: x\n\x00\x01")
    with pytest.raises(ripple.RippleError):
        ripple.read(tmp_path)


def test_post_script_fails_without_a_run(tmp_path, post):
    result = post("ripple", tmp_path)
    assert result.returncode == 1 and "ripple:" in result.stderr


# ---------------------------------------------------------------------------
# The bench's own deck on stand-in cells
# ---------------------------------------------------------------------------

def standin(folder, **settings):
    values = {"ripple_hz": 1e6, **settings}
    found = benches.ripple(STANDIN, folder, [CASES / "standin.spice"], "stand-in", values)
    return ripple.figures(found, 34)["sideband_dbc"]


@pytest.fixture(scope="module")
def standin_base(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    return standin(tmp_path_factory.mktemp("base"))


def test_step_halved_moves_the_sideband_little(tmp_path, standin_base):
    assert abs(standin(tmp_path, points=128) - standin_base) < 0.2


def test_settling_doubled_moves_the_sideband_little(tmp_path, standin_base):
    assert abs(standin(tmp_path, settle_s=300e-9) - standin_base) < 0.2


def test_phase_start_against_a_settled_record(tmp_path, standin_base):
    # seven time constants of the stand-in's 0.55 us filter
    assert abs(standin(tmp_path, settle_s=4e-6) - standin_base) < 0.2


def test_bench_runs_at_reltol_1e_4():
    # at the default 1e-3 the full 1 MHz case read 0.6 dB high
    found = re.findall(r"^\.options (.*)$", benches.ripple_body(), re.M)
    assert found == ["reltol=1e-4"]


def test_record_without_the_phase_start_is_off(tmp_path, standin_base, monkeypatch):
    # the same deck with the ripple started at phase 0 misses the settled
    # record by over 1 dB at 150 ns, so the test above can fail
    body = benches.ripple_body

    def phase_zero(*args, **keys):
        text = body(*args, **keys)
        assert text.count("0 0 $&phase ]") == 1
        return text.replace("0 0 $&phase ]", "0 0 0 ]")

    monkeypatch.setattr(benches, "ripple_body", phase_zero)
    assert abs(standin(tmp_path) - standin(tmp_path / "settled", settle_s=4e-6)) > 0.5


# ---------------------------------------------------------------------------
# Short form against the full case
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("short, full, met", [
    (47.0, 48.0, True), (48.0, 47.0, True), (47.0, 48.000001, False),
    (48.000001, 47.0, False)])
def test_short_form_agreement_in_both_orders(short, full, met):
    assert ripple_full.agree(short, full) is met


@pytest.mark.parametrize("value", [float("nan"), float("inf"), None])
def test_short_form_agreement_refuses_a_missing_figure(value):
    with pytest.raises(ValueError):
        ripple_full.agree(47.0, value)


@pytest.mark.parametrize("form, short_hz, settings", [
    ("short", None, {}), ("short", 109.090909e6, {"ripple_hz": 109.090909e6}),
    ("full", 109.090909e6, {"ripple_hz": 1e6})])
def test_full_case_runs_the_short_form_asked_for(tmp_path, monkeypatch, form, short_hz,
                                                 settings):
    seen = []
    amplitudes = {"carrier": 1.0, "upper": 1e-3, "lower": 2e-3, "ripple": 0.05}
    monkeypatch.setattr(ripple_full.benches, "ripple",
                        lambda *arguments: seen.append(arguments[-1]) or amplitudes)
    found = ripple_full.one("tt", form, tmp_path, (), short_hz)
    assert seen == [settings] and found["sideband_dbc"] == pytest.approx(53.979400)
