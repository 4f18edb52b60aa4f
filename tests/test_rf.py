# ---------------------------------------------------------------------------
# test_rf.py  S-parameters, mu, limits and the sparam post script
# ---------------------------------------------------------------------------

import math
import os
import pathlib
import shutil
import struct
import subprocess
import sys

import numpy as np
import pytest
import skrf

from mbark import ngspice
from mbark.measure import rf

ROOT = pathlib.Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "sparam.py"

PORTS = """.param a1=1 a2=0
VP1 n1 0 dc 0 ac {a1}
RP1 n1 p1 50
VP2 n2 0 dc 0 ac {a2}
RP2 n2 p2 50
"""
SWEEP = "ac lin 6000 10e6 60e9"      # 10 MHz steps, 2.4 GHz on the grid
VECTORS = "v(p1) v(p2) i(vp1) i(vp2)"

# through: 1 mohm in series
THROUGH = "RT p1 p2 1m\n"
THROUGH_S21 = 100 / 100.001
THROUGH_S11 = 0.001 / 100.001         # -100.0001 dB

# 6 dB pi pad of 150, 36 and 150 ohm
#   Zin = 150 || (36 + 150 || 50) = 49.329 ohm
#   S11 = S22 = -1/148 (-43.405 dB), S21 = S12 = 75/148 (-5.904 dB)
#   mu = (1 - s^2) / (|s| |1 - s^2 + t^2| + t^2) = 49/13
PAD = "RA p1 0 150\nRB p1 p2 36\nRC p2 0 150\n"
PAD_S11 = -1 / 148
PAD_S21 = 75 / 148
PAD_MU = 49 / 13

# -200 ohm at port 1, 100 ohm at port 2, 30 mS from p1 into p2
#   S11 = 5/3, S22 = 1/3, S21 = 8/3, S12 = 0, delta = 5/9
#   mu = (1 - 25/9) / |1/3 - 25/27| = -3
NEGATIVE = "RN p1 0 -200\nRL p2 0 100\nG1 0 p2 p1 0 30m\n"
NEGATIVE_S = np.array([[5 / 3, 0], [8 / 3, 1 / 3]])
NEGATIVE_MU = -3.0


def deck(title, body, tag, extra=""):
    return (f"* {title}\n{PORTS}{body}.control\n"
            f"{SWEEP}\nwrite sparam_{tag}_1.raw {VECTORS}\n"
            "alterparam a1=0\nalterparam a2=1\nreset\n"
            f"{SWEEP}\nwrite sparam_{tag}_2.raw {VECTORS}\n"
            f"{extra}.endc\n.end\n")


# through deck also writes a coarser grid and a file short of one trace
EXTRA = ("ac lin 3000 10e6 60e9\n"
         f"write short_2.raw {VECTORS}\n"
         "write partial_1.raw v(p1) v(p2) i(vp1)\n")


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folders = {}
    for tag, body, extra in (("thru", THROUGH, EXTRA), ("pad", PAD, ""),
                             ("neg", NEGATIVE, "")):
        folder = tmp_path_factory.mktemp(tag)
        ngspice.run(deck(tag, body, tag, extra), folder=folder)
        folders[tag] = folder
    return folders


def made_up(s, frequency=(1e9, 2.4e9, 3e9)):
    s = np.asarray(s, dtype=complex)
    if s.ndim == 2:
        s = np.repeat(s[None], len(frequency), axis=0)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"),
                        s=s, z0=50)


# ---------------------------------------------------------------------------
# S-parameters of known networks
# ---------------------------------------------------------------------------

def test_matched_through(runs):
    network = rf.read_condition(runs["thru"], "thru")
    assert network.f[0] == pytest.approx(10e6)
    assert network.f[-1] == pytest.approx(60e9)
    assert np.allclose(network.s[:, 1, 0], THROUGH_S21, atol=1e-9)
    assert np.allclose(network.s[:, 0, 1], THROUGH_S21, atol=1e-9)
    assert np.allclose(network.s[:, 0, 0], THROUGH_S11, atol=1e-9)
    values = rf.s_db(network)
    assert values["s21_db"] == pytest.approx(20 * math.log10(THROUGH_S21), abs=1e-7)
    assert values["s11_db"] == pytest.approx(-100.0, abs=0.01)
    assert values["s22_db"] == pytest.approx(-100.0, abs=0.01)


def test_pi_pad(runs):
    network = rf.read_condition(runs["pad"], "pad")
    assert np.allclose(network.s[:, 0, 0], PAD_S11, atol=1e-9)
    assert np.allclose(network.s[:, 1, 1], PAD_S11, atol=1e-9)
    assert np.allclose(network.s[:, 1, 0], PAD_S21, atol=1e-9)
    assert np.allclose(network.s[:, 0, 1], PAD_S21, atol=1e-9)
    values = rf.s_db(network)
    assert values["s21_db"] == pytest.approx(-5.904009, abs=1e-5)
    assert values["s11_db"] == pytest.approx(-43.405234, abs=1e-5)


# ---------------------------------------------------------------------------
# mu
# ---------------------------------------------------------------------------

def test_mu_of_the_pad(runs):
    network = rf.read_condition(runs["pad"], "pad")
    assert np.allclose(rf.mu(network), PAD_MU, rtol=1e-8)
    value, _ = rf.mu_minimum(network)
    assert value == pytest.approx(PAD_MU, rel=1e-8)


def test_mu_of_a_negative_resistance_two_port(runs):
    network = rf.read_condition(runs["neg"], "neg")
    assert np.allclose(network.s, NEGATIVE_S, atol=1e-9)
    assert np.allclose(rf.mu(network), NEGATIVE_MU, rtol=1e-8)


@pytest.mark.parametrize("s, known", [
    # delta = 0.4, mu = (1 - 1.44) / (|0.5 - 0.48| + 0.2)
    ([[1.2, 0.1], [2.0, 0.5]], -2.0),
    # delta = -0.15, mu = 0.75 / (0.575 + 0.4)
    ([[0.5, 0.2], [2.0, 0.5]], 10 / 13),
])
def test_mu_of_made_up_matrices(s, known):
    assert np.allclose(rf.mu(made_up(s)), known, rtol=1e-12)


@pytest.mark.parametrize("order", ["low_first", "low_last"])
def test_mu_minimum_and_its_frequency(order):
    pad = [[PAD_S11, PAD_S21], [PAD_S21, PAD_S11]]
    unstable = [[0.5, 0.2], [2.0, 0.5]]
    s = [unstable, pad, pad] if order == "low_first" else [pad, pad, unstable]
    value, frequency = rf.mu_minimum(made_up(s))
    assert value == pytest.approx(10 / 13)
    assert frequency == (1e9 if order == "low_first" else 3e9)


@pytest.mark.parametrize("order", ["low_first", "low_last"])
def test_mu_minimum_above_the_band_edge(order):
    pad = [[PAD_S11, PAD_S21], [PAD_S21, PAD_S11]]
    unstable = [[0.5, 0.2], [2.0, 0.5]]
    weak = [[0.2, 0.1], [2.0, 0.5]]
    s = [unstable, weak, pad] if order == "low_first" else [unstable, pad, weak]
    grid = (0.5e9, 1e9, 3e9)
    value, frequency = rf.mu_minimum_above(made_up(s, grid))
    assert value == pytest.approx(rf.mu(made_up(weak))[0])
    assert value > 10 / 13
    assert frequency == (1e9 if order == "low_first" else 3e9)


def test_mu_minimum_above_a_sweep_that_stops_short():
    s = [[0.1, 0.01], [2.0, 0.2]]
    with pytest.raises(rf.RfError, match="no point"):
        rf.mu_minimum_above(made_up(s, (1e8, 2e8, 0.999e9)))


def test_mu_of_a_matched_isolator_is_refused():
    with pytest.raises(rf.RfError):
        rf.mu(made_up([[0, 0], [1, 0]]))


def test_a_grid_without_the_carrier_is_refused():
    s = [[0.1, 0.01], [2.0, 0.2]]
    assert rf.point(made_up(s, (1e9, 2.4e9 + 0.5, 3e9))) == 1
    with pytest.raises(rf.RfError):
        rf.s_db(made_up(s, (1e9, 2.4e9 + 2, 3e9)))


# ---------------------------------------------------------------------------
# Worst value and limits
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("values", [{"a": 10.5, "b": 9.5, "c": 12.0},
                                    {"c": 12.0, "b": 9.5, "a": 10.5},
                                    {"b": 9.5, "c": 12.0, "a": 10.5}])
def test_worst_of_a_min_and_a_max_row(values):
    assert rf.worst(values, "min") == ("b", 9.5)
    assert rf.worst(values, "max") == ("c", 12.0)


@pytest.mark.parametrize("values, bound", [({}, "min"), ({"a": 1.0, "b": math.nan}, "min"),
                                           ({"a": 1.0}, "least")])
def test_worst_refuses(values, bound):
    with pytest.raises(rf.RfError):
        rf.worst(values, bound)


def test_s21_just_past_the_limit(cases):
    bound = rf.limit(cases / "rf" / "s21_min10.toml", "s21", "min")
    assert bound == 10.0
    assert not rf.meets(9.99, "min", bound)
    assert rf.meets(10.0, "min", bound)
    assert not rf.meets(-9.99, "max", -10.0)
    assert rf.meets(-10.0, "max", -10.0)


@pytest.mark.parametrize("name", ["no_s21.toml", "s21_no_min.toml", "absent.toml"])
def test_a_missing_limit_is_refused(cases, name):
    with pytest.raises(rf.RfError):
        rf.limit(cases / "rf" / name, "s21", "min")


def test_the_driver_limits_hold_the_s21_min():
    assert math.isfinite(rf.limit(ROOT / "signoff" / "driver.limits.toml", "s21", "min"))


# ---------------------------------------------------------------------------
# Refused raw files
# ---------------------------------------------------------------------------

def nan_copy(source, target):
    # first point's v(p1) set to NaN, after the header's Binary: line
    data = bytearray(source.read_bytes())
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    data[start + 16:start + 24] = struct.pack("<d", math.nan)
    target.write_bytes(bytes(data))


def test_bad_raw_files_are_refused(runs, tmp_path):
    folder = runs["thru"]
    good = folder / "sparam_thru_1.raw"
    (tmp_path / "truncated.raw").write_bytes(good.read_bytes()[:700])
    (tmp_path / "text.raw").write_text("no raw file here\n")
    nan_copy(good, tmp_path / "nan.raw")
    for path in (folder / "partial_1.raw", tmp_path / "truncated.raw",
                 tmp_path / "text.raw", tmp_path / "nan.raw", tmp_path / "absent.raw"):
        with pytest.raises(rf.RfError):
            rf.read_sweep(path)


def test_unequal_grids_are_refused(runs):
    folder = runs["thru"]
    with pytest.raises(rf.RfError):
        rf.network(rf.read_sweep(folder / "sparam_thru_1.raw"),
                   rf.read_sweep(folder / "short_2.raw"))


def test_a_lone_port_or_a_stray_name_is_refused(runs, tmp_path):
    shutil.copy(runs["thru"] / "sparam_thru_1.raw", tmp_path / "sparam_thru_1.raw")
    with pytest.raises(rf.RfError):
        rf.conditions(tmp_path)
    shutil.copy(runs["thru"] / "sparam_thru_2.raw", tmp_path / "sparam_thru_2.raw")
    assert rf.conditions(tmp_path) == ["thru"]
    (tmp_path / "sparam_thru_3.raw").write_text("")
    with pytest.raises(rf.RfError):
        rf.conditions(tmp_path)


# ---------------------------------------------------------------------------
# Post script
# ---------------------------------------------------------------------------

def post(*args, folder=None):
    environment = {key: value for key, value in os.environ.items()
                   if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(POST), *args], cwd=ROOT, text=True,
                          capture_output=True, env=environment)


def figures(text):
    found = {}
    for line in text.splitlines():
        match = ngspice.FIGURE.match(line.strip())
        if match:
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    return found


@pytest.fixture
def both(runs, tmp_path):
    for tag in ("thru", "pad"):
        for port in "12":
            name = f"sparam_{tag}_{port}.raw"
            shutil.copy(runs[tag] / name, tmp_path / name)
    return tmp_path


@pytest.mark.parametrize("limits, passed", [("pad_pass.toml", 1), ("pad_fail.toml", 0)])
def test_post_figures_and_pass(both, cases, limits, passed):
    result = post("--dir", str(both), "--limits", str(cases / "rf" / limits))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)

    # sorted order: pad, then thru
    assert found["s21_db"] == pytest.approx([-5.904009, 20 * math.log10(THROUGH_S21)],
                                            abs=1e-5)
    assert found["s11_db"] == pytest.approx([-43.405234, -100.0], abs=1e-3)
    assert found["s22_db"] == pytest.approx([-43.405234, -100.0], abs=1e-3)
    assert found["s12_db"] == pytest.approx(found["s21_db"], abs=1e-5)
    assert found["mu_min"][0] == pytest.approx(PAD_MU, rel=1e-5)
    assert found["mu_rf_min"][0] == pytest.approx(PAD_MU, rel=1e-5)
    assert all(frequency >= 1e9 for frequency in found["mu_rf_hz"])
    assert found["s21_pass"] == [passed]
    assert found["conditions"] == [2]
    assert "condition pad: " in result.stdout
    assert "mu_min at " in result.stdout


def test_post_reads_signoff_dir_and_the_driver_limits(both):
    result = post(folder=both)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["s21_pass"] == [0]


def test_post_refuses_missing_and_garbled_files(both, cases, tmp_path_factory):
    limits = str(cases / "rf" / "pad_pass.toml")
    assert post("--dir", str(both), "--limits", limits).returncode == 0

    (both / "sparam_pad_2.raw").write_bytes(b"garbled\n")
    result = post("--dir", str(both), "--limits", limits)
    assert result.returncode != 0 and "sparam_pad_2.raw" in result.stderr
    assert "s21_pass" not in result.stdout

    (both / "sparam_pad_2.raw").unlink()
    result = post("--dir", str(both), "--limits", limits)
    assert result.returncode != 0 and result.stderr

    empty = tmp_path_factory.mktemp("empty")
    assert post("--dir", str(empty), "--limits", limits).returncode != 0
    assert post("--limits", limits).returncode != 0


def test_post_refuses_a_limits_file_without_the_row(both, cases):
    result = post("--dir", str(both), "--limits", str(cases / "rf" / "no_s21.toml"))
    assert result.returncode != 0 and "s21" in result.stderr
